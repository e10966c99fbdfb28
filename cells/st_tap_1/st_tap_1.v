// ----------------------------------------------------------------------------
// st_tap_1.v      well and substrate tap, no logic
// ----------------------------------------------------------------------------

`timescale 1ns/10ps

`celldefine
module st_tap_1 ();
endmodule
`endcelldefine
