* st_fill_1.spice      one-site filler with rail ties, schematic

.subckt st_fill_1 VDD VSS
.ends st_fill_1
