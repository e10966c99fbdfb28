// ----------------------------------------------------------------------------
// ring.v      Muller ring of three C-elements
// ----------------------------------------------------------------------------

module case_ring (go, y);
    input  go;
    output y;

    wire a_0, b_0, b_1, b_2, c_0, c_1, c_2;

    sg13g2_and2_1 gate_0   (.A(c_2), .B(go), .X(a_0));
    sg13g2_inv_1  invert_0 (.A(c_1), .Y(b_0));
    sg13g2_inv_1  invert_1 (.A(c_2), .Y(b_1));
    sg13g2_inv_1  invert_2 (.A(c_0), .Y(b_2));
    st_c2_1       control_0 (.A(a_0), .B(b_0), .Y(c_0));
    st_c2_1       control_1 (.A(c_0), .B(b_1), .Y(c_1));
    st_c2_1       control_2 (.A(c_1), .B(b_2), .Y(c_2));
    sg13g2_buf_1  out_buf  (.A(c_2), .X(y));
endmodule
