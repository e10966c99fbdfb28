// ----------------------------------------------------------------------------
// st_sstfb_1.v      static single-track full buffer, behavioural body
// ----------------------------------------------------------------------------

`timescale 1ns/10ps

// Pulses drive a rail strong and holders drive it weak, so a neighbour's
// strong pulse overrides this stage's holder as it does in the circuit.
// The delays put the sender's release (B, then S) ahead of the receiver's
// pull-down (S, then A), which the circuit must also keep.
`celldefine
module st_sstfb_1 (L0, L1, R0, R1, RN);
    inout L0, L1, R0, R1;
    input RN;

    reg  S0, S1;
    wire #0.03 B = ~(R0 | R1);
    wire #0.04 A = ~(S0 & S1);

    // state nodes, lowered by a token while R is empty
    always @(L0 or B or RN)
        if (RN !== 1'b1 || B === 1'b0)
            S0 <= #0.1 1'b1;
        else if (L0 === 1'b1 && B === 1'b1)
            S0 <= #0.1 1'b0;

    always @(L1 or B or RN)
        if (RN !== 1'b1 || B === 1'b0)
            S1 <= #0.1 1'b1;
        else if (L1 === 1'b1 && B === 1'b1)
            S1 <= #0.1 1'b0;

    // sender on R: pulsed pull-up, hold-low while idle
    assign (strong1, highz0) R0 = ~S0;
    assign (strong1, highz0) R1 = ~S1;
    assign (highz1, weak0)   R0 = ~(S0 === 1'b1 && R0 !== 1'b1);
    assign (highz1, weak0)   R1 = ~(S1 === 1'b1 && R1 !== 1'b1);

    // receiver on L: pulsed pull-down, hold-high while idle
    assign (highz1, strong0) L0 = ~A;
    assign (highz1, strong0) L1 = ~A;
    assign (weak1, highz0)   L0 = A === 1'b0 && L0 === 1'b1;
    assign (weak1, highz0)   L1 = A === 1'b0 && L1 === 1'b1;

    // reset empties both channels
    assign (highz1, strong0) L0 = RN;
    assign (highz1, strong0) L1 = RN;
    assign (highz1, strong0) R0 = RN;
    assign (highz1, strong0) R1 = RN;
endmodule
`endcelldefine
