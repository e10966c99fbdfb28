// ----------------------------------------------------------------------------
// st_c2_1.v      two-input C-element, behavioural body
// ----------------------------------------------------------------------------

`timescale 1ns/10ps

`ifndef ST_C2_STATE
`define ST_C2_STATE
primitive st_c2_state (y, a, b);
    output y;
    reg    y;
    input  a, b;

    table
    //  a b : y : y+
        0 0 : ? : 0 ;
        1 1 : ? : 1 ;
        0 1 : ? : - ;
        1 0 : ? : - ;
        0 x : 0 : 0 ;
        x 0 : 0 : 0 ;
        1 x : 1 : 1 ;
        x 1 : 1 : 1 ;
    endtable
endprimitive
`endif

`celldefine
module st_c2_1 (Y, A, B);
    output Y;
    input  A, B;

    st_c2_state state (Y, A, B);
endmodule
`endcelldefine
