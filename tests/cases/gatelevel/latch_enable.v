// ----------------------------------------------------------------------------
// latch_enable.v      fifo_bd with latch_1_3 gated by the next stage
// ----------------------------------------------------------------------------
// Written by block/fifo_bd/generate.tcl (8 bits, 4 stages, a ring of nine
// st_sstfb_1), then edited so that latch_1_3 takes g_2 for its GATE, a
// planted fault.

module fifo_bd (rst_n, rin, ain, din, rout, aout, dout);
    input        rst_n;
    input        rin;
    output       ain;
    input  [7:0] din;
    output       rout;
    input        aout;
    output [7:0] dout;

    wire rst;
    wire rin_late;
    wire rin_slow;
    wire req_0;
    sg13g2_inv_1 reset_inv (.A(rst_n), .Y(rst));

    sg13g2_dlygate4sd3_1 valid_delay_0 (.A(rin), .X(rin_slow));
    sg13g2_dlygate4sd3_1 valid_delay_1 (.A(rin_slow), .X(rin_late));
    st_ac2_1 valid (.A(rin), .P(rin_late), .Y(req_0));

    wire c_0;
    wire a_0;
    wire b_0;
    wire g_0;
    wire c_1;
    wire a_1;
    wire b_1;
    wire g_1;
    wire req_1;
    wire [7:0] d_1;
    wire c_2;
    wire a_2;
    wire b_2;
    wire g_2;
    wire req_2;
    wire [7:0] d_2;
    wire c_3;
    wire a_3;
    wire b_3;
    wire g_3;
    wire req_3;
    wire [7:0] d_3;

    sg13g2_and2_1 request_0 (.A(req_0), .B(rst_n), .X(a_0));
    sg13g2_nor2_1 acknowledge_0 (.A(c_1), .B(rst), .Y(b_0));
    st_c2_1 control_0 (.A(a_0), .B(b_0), .Y(c_0));
    sg13g2_inv_2 enable_0 (.A(c_0), .Y(g_0));
    sg13g2_dlhq_1 latch_0_0 (.D(din[0]), .GATE(g_0), .Q(d_1[0]));
    sg13g2_dlhq_1 latch_0_1 (.D(din[1]), .GATE(g_0), .Q(d_1[1]));
    sg13g2_dlhq_1 latch_0_2 (.D(din[2]), .GATE(g_0), .Q(d_1[2]));
    sg13g2_dlhq_1 latch_0_3 (.D(din[3]), .GATE(g_0), .Q(d_1[3]));
    sg13g2_dlhq_1 latch_0_4 (.D(din[4]), .GATE(g_0), .Q(d_1[4]));
    sg13g2_dlhq_1 latch_0_5 (.D(din[5]), .GATE(g_0), .Q(d_1[5]));
    sg13g2_dlhq_1 latch_0_6 (.D(din[6]), .GATE(g_0), .Q(d_1[6]));
    sg13g2_dlhq_1 latch_0_7 (.D(din[7]), .GATE(g_0), .Q(d_1[7]));

    sg13g2_dlygate4sd1_1 match_1 (.A(c_0), .X(req_1));
    sg13g2_and2_1 request_1 (.A(req_1), .B(rst_n), .X(a_1));
    sg13g2_nor2_1 acknowledge_1 (.A(c_2), .B(rst), .Y(b_1));
    st_c2_1 control_1 (.A(a_1), .B(b_1), .Y(c_1));
    sg13g2_inv_2 enable_1 (.A(c_1), .Y(g_1));
    sg13g2_dlhq_1 latch_1_0 (.D(d_1[0]), .GATE(g_1), .Q(d_2[0]));
    sg13g2_dlhq_1 latch_1_1 (.D(d_1[1]), .GATE(g_1), .Q(d_2[1]));
    sg13g2_dlhq_1 latch_1_2 (.D(d_1[2]), .GATE(g_1), .Q(d_2[2]));
    sg13g2_dlhq_1 latch_1_3 (.D(d_1[3]), .GATE(g_2), .Q(d_2[3]));
    sg13g2_dlhq_1 latch_1_4 (.D(d_1[4]), .GATE(g_1), .Q(d_2[4]));
    sg13g2_dlhq_1 latch_1_5 (.D(d_1[5]), .GATE(g_1), .Q(d_2[5]));
    sg13g2_dlhq_1 latch_1_6 (.D(d_1[6]), .GATE(g_1), .Q(d_2[6]));
    sg13g2_dlhq_1 latch_1_7 (.D(d_1[7]), .GATE(g_1), .Q(d_2[7]));

    sg13g2_dlygate4sd1_1 match_2 (.A(c_1), .X(req_2));
    sg13g2_and2_1 request_2 (.A(req_2), .B(rst_n), .X(a_2));
    sg13g2_nor2_1 acknowledge_2 (.A(c_3), .B(rst), .Y(b_2));
    st_c2_1 control_2 (.A(a_2), .B(b_2), .Y(c_2));
    sg13g2_inv_2 enable_2 (.A(c_2), .Y(g_2));
    sg13g2_dlhq_1 latch_2_0 (.D(d_2[0]), .GATE(g_2), .Q(d_3[0]));
    sg13g2_dlhq_1 latch_2_1 (.D(d_2[1]), .GATE(g_2), .Q(d_3[1]));
    sg13g2_dlhq_1 latch_2_2 (.D(d_2[2]), .GATE(g_2), .Q(d_3[2]));
    sg13g2_dlhq_1 latch_2_3 (.D(d_2[3]), .GATE(g_2), .Q(d_3[3]));
    sg13g2_dlhq_1 latch_2_4 (.D(d_2[4]), .GATE(g_2), .Q(d_3[4]));
    sg13g2_dlhq_1 latch_2_5 (.D(d_2[5]), .GATE(g_2), .Q(d_3[5]));
    sg13g2_dlhq_1 latch_2_6 (.D(d_2[6]), .GATE(g_2), .Q(d_3[6]));
    sg13g2_dlhq_1 latch_2_7 (.D(d_2[7]), .GATE(g_2), .Q(d_3[7]));

    sg13g2_dlygate4sd1_1 match_3 (.A(c_2), .X(req_3));
    sg13g2_and2_1 request_3 (.A(req_3), .B(rst_n), .X(a_3));
    sg13g2_nor2_1 acknowledge_3 (.A(aout), .B(rst), .Y(b_3));
    st_c2_1 control_3 (.A(a_3), .B(b_3), .Y(c_3));
    sg13g2_inv_2 enable_3 (.A(c_3), .Y(g_3));
    sg13g2_dlhq_1 latch_3_0 (.D(d_3[0]), .GATE(g_3), .Q(dout[0]));
    sg13g2_dlhq_1 latch_3_1 (.D(d_3[1]), .GATE(g_3), .Q(dout[1]));
    sg13g2_dlhq_1 latch_3_2 (.D(d_3[2]), .GATE(g_3), .Q(dout[2]));
    sg13g2_dlhq_1 latch_3_3 (.D(d_3[3]), .GATE(g_3), .Q(dout[3]));
    sg13g2_dlhq_1 latch_3_4 (.D(d_3[4]), .GATE(g_3), .Q(dout[4]));
    sg13g2_dlhq_1 latch_3_5 (.D(d_3[5]), .GATE(g_3), .Q(dout[5]));
    sg13g2_dlhq_1 latch_3_6 (.D(d_3[6]), .GATE(g_3), .Q(dout[6]));
    sg13g2_dlhq_1 latch_3_7 (.D(d_3[7]), .GATE(g_3), .Q(dout[7]));

    sg13g2_buf_1 ain_buf (.A(c_0), .X(ain));
    sg13g2_buf_1 rout_buf (.A(c_3), .X(rout));

    wire [8:0] ring_0;
    wire [8:0] ring_1;
    st_sstfb_1 sstfb_0 (.L0(ring_0[8]), .L1(ring_1[8]), .R0(ring_0[0]), .R1(ring_1[0]), .RN(rst_n));
    st_sstfb_1 sstfb_1 (.L0(ring_0[0]), .L1(ring_1[0]), .R0(ring_0[1]), .R1(ring_1[1]), .RN(rst_n));
    st_sstfb_1 sstfb_2 (.L0(ring_0[1]), .L1(ring_1[1]), .R0(ring_0[2]), .R1(ring_1[2]), .RN(rst_n));
    st_sstfb_1 sstfb_3 (.L0(ring_0[2]), .L1(ring_1[2]), .R0(ring_0[3]), .R1(ring_1[3]), .RN(rst_n));
    st_sstfb_1 sstfb_4 (.L0(ring_0[3]), .L1(ring_1[3]), .R0(ring_0[4]), .R1(ring_1[4]), .RN(rst_n));
    st_sstfb_1 sstfb_5 (.L0(ring_0[4]), .L1(ring_1[4]), .R0(ring_0[5]), .R1(ring_1[5]), .RN(rst_n));
    st_sstfb_1 sstfb_6 (.L0(ring_0[5]), .L1(ring_1[5]), .R0(ring_0[6]), .R1(ring_1[6]), .RN(rst_n));
    st_sstfb_1 sstfb_7 (.L0(ring_0[6]), .L1(ring_1[6]), .R0(ring_0[7]), .R1(ring_1[7]), .RN(rst_n));
    st_sstfb_1 sstfb_8 (.L0(ring_0[7]), .L1(ring_1[7]), .R0(ring_0[8]), .R1(ring_1[8]), .RN(rst_n));
endmodule
