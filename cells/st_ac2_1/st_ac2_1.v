// ----------------------------------------------------------------------------
// st_ac2_1.v      asymmetric C-element, behavioural body
// ----------------------------------------------------------------------------

`timescale 1ns/10ps

`ifndef ST_AC2_STATE
`define ST_AC2_STATE
// P gates only the rise of y; a low alone makes it fall
primitive st_ac2_state (y, a, p);
    output y;
    reg    y;
    input  a, p;

    table
    //  a p : y : y+
        0 ? : ? : 0 ;
        1 1 : ? : 1 ;
        1 0 : ? : - ;
        1 x : 1 : 1 ;
        x 0 : 0 : 0 ;
    endtable
endprimitive
`endif

`celldefine
module st_ac2_1 (Y, A, P);
    output Y;
    input  A, P;

    st_ac2_state state (Y, A, P);
endmodule
`endcelldefine
