// ----------------------------------------------------------------------------
// st_gasp_1.v      GasP stage, behavioural body
// ----------------------------------------------------------------------------

`timescale 1ns/10ps

// Drivers are strong and keepers weak, so a neighbour's driver overrides
// this stage's keeper as it does in the circuit. A low wire holds a token.
`celldefine
module st_gasp_1 (L, R, G, RN);
    inout  L, R;
    output G;
    input  RN;

    // self-resetting NAND, low while a token on L meets an empty R
    wire #0.06 A  = ~(L === 1'b0 && R === 1'b1 && RN === 1'b1);
    wire #0.03 AB = ~A;
    assign #0.05 G = AB;

    // drivers: A restores L, AB drives R low
    assign (strong1, highz0) L = ~A;
    assign (highz1, strong0) R = ~AB;

    // Keepers of the side that drove last. Icarus drops the strength of an
    // assign whose right side is a bare case equality, so the conditions
    // are wires of their own, and the delay breaks the loop through the wire.
    wire keep_high = L === 1'b1;
    wire keep_low  = R !== 1'b0;
    assign (weak1, highz0) #0.02 L = keep_high;
    assign (highz1, weak0) #0.02 R = keep_low;

    // reset empties both wires
    assign (strong1, highz0) L = ~RN;
    assign (strong1, highz0) R = ~RN;
endmodule
`endcelldefine
