// case.v                two buffers in a chain
module case_top (in, out);
    input in;
    output out;
    wire middle;
    case_buf driver (.A(in), .Y(middle));
    case_buf load (.A(middle), .Y(out));
endmodule
