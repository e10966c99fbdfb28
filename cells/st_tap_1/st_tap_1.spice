* st_tap_1.spice      two-site well and substrate tap, schematic

.subckt st_tap_1 VDD VSS
.ends st_tap_1
