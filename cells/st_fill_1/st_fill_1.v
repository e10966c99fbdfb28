// ----------------------------------------------------------------------------
// st_fill_1.v      filler with ties, no logic
// ----------------------------------------------------------------------------

`timescale 1ns/10ps

`celldefine
module st_fill_1 ();
endmodule
`endcelldefine
