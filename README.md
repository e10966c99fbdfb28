# orrery-slice

orrery-slice is a library of single-track asynchronous cells for the IHP SG13G2 process: C-elements, static and dynamic single-track full buffers, GasP stages and completion detectors. Every cell is a full-custom bit slice drawn by a Tcl generator in Magic on the kit's CoreSite, so slices abut the kit's sg13g2_stdcell gates and route with them in OpenROAD. Each slice is extracted, simulated in ngspice at the kit's typical and slow corners and characterised into Liberty.

The cells drawn so far are st_c2_1, st_ac2_1, st_tap_1 and st_fill_1. The datasheet (doc/datasheet.rst) gives the slice plan, ports, sizes and areas. Every cell, view and bench that is not built yet has a row on signoff/pending.

## Use

| command | does |
|---|---|
| `bash .ci/install` | installs the packages that the machine lacks (apt) and checks for signoff and the kit |
| `make` | builds every view of the listed cells into build/: filled schematics, GDS, .mag and LEF |
| `make check` | runs the unit tests, rebuilds everything from source, runs the pin check and runs `signoff run signoff/stlib.toml` whole |
| `make views` | copies the built LEF into the committed lef/ |

The kit is read from `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT=/opt/pdk` by default in CI). `bash .ci/run` is what CI runs: the set-up, then `make check`, then the pending list.

## Tools

The project needs Magic, Netgen, ngspice, KLayout, Tcl 8.6, GNU make and the machine's `signoff` command. `signoff` is the project's sign-off: its last line is the verdict, and only a last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item stands on signoff/pending.

## Layout of the repository

| folder | holds |
|---|---|
| tech/ | slice plan constants, size table reader, schematic filler |
| magic/ | slice library, C-element slice, generator driver, LEF pass |
| cells/NAME/ | schematic template, size tables, layout generator, Verilog body |
| lef/ | committed LEF abstracts, written by `make views` |
| block/fifo8/ | pin check (the FIFO block follows) |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | tcltest suites, cases, planted faults |
| doc/ | datasheet and design review |
