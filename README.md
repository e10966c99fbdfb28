# orrery-slice

orrery-slice is a library of single-track asynchronous cells for the IHP SG13G2 process: C-elements, static and dynamic single-track full buffers, GasP stages and completion detectors. Every cell is a full-custom bit slice drawn by a Tcl generator in Magic on the kit's CoreSite, so slices abut the kit's sg13g2_stdcell gates and route with them in OpenROAD. Each slice is extracted, simulated in ngspice at the kit's typical and slow corners and characterised into Liberty.

The cells drawn so far are st_c2_1, st_ac2_1, st_sstfb_1, st_gasp_1, st_tap_1 and st_fill_1. The two C-elements are characterised into Liberty at tt and ss. The static single-track full buffer st_sstfb_1 is judged by its nine-stage ring bench, one run per token count, and by a three-stage protocol bench that runs every row of the single-track protocol at tt, ss and two channel loads, with ten phases of the aggressor at the greatest load. The GasP stage st_gasp_1 is judged by its own nine-stage ring bench and by the reset row of its protocol bench. The datasheet (doc/datasheet.rst) gives the slice plan, ports, sizes, areas, delays and leakage. Every cell, view and bench that is not built yet has a row on signoff/pending.

## Use

On a fresh machine with the kit under `PDK_ROOT`, two commands set everything up, `make` builds the library and `make check` runs the tests and the sign-off.

```
export PDK_ROOT=/opt/pdk PYTHON_EXE=/opt/eda/bin/python3
bash .ci/install
make
make check
```

Two variables are read from the environment. `PDK_ROOT` names the folder that holds `ihp-sg13g2`, and every target but `clean` stops with a message when it is unset or does not hold the kit. `PYTHON_EXE` names a Python that has KLayout's `klayout.db` module, which merges the block's GDS; it falls back to `python3`, and `.ci/install` stops with a message when that Python lacks the module. `KIT` may be left unset; any value but `ihp-sg13g2` is refused by every entry point.

| command | does |
|---|---|
| `bash .ci/install` | installs the Debian packages that the machine lacks and checks for signoff, OpenROAD, OpenSTA, the klayout module and the kit |
| `make` | builds into build/: filled schematics, GDS, .mag and LEF of every listed cell, extracted netlists of the two C-elements (the ones characterised), Liberty at tt and ss, and the Verilog with specify delays |
| `make block` | generates, places and routes the FIFO block in build/block/fifo_bd: routed.odb, DEF, Verilog, SDF and a merged GDS |
| `make routecheck` | reads the block's detailed-route violations and pin access |
| `make gatelevel` | runs the routed FIFO in Icarus with 64 bytes and checks them in order |
| `make check` | runs the unit tests, rebuilds everything from source, runs the pin check, builds and checks the block and runs `signoff run signoff/stlib.toml` whole; its last line is signoff's verdict |
| `make views` | copies the built LEF, Liberty and Verilog into the committed lef/, lib/ and verilog/ |

signoff extracts the other cells itself when it judges them (`signoff extract signoff/stlib.toml NAME` writes one to build/extracted). Before signoff starts, `make check` prints what it will judge. Its benches then run for several minutes without output, and each tool's script and log are kept in build/signoff/stlib/. `bash .ci/run` is what CI runs: the set-up, then `make check`, then the pending list and the total time, and last the verdict.

## Tools

The project needs Magic, Netgen, ngspice, KLayout with its Python module, OpenROAD, OpenSTA, Yosys, Icarus Verilog, Tcl 8.6, GNU make and the machine's `signoff` command. `signoff` is the project's sign-off: its last line is the verdict, and only a last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item stands on signoff/pending, and CI passes with it. signoff/pending also lists every cell, bench, study and fault of the library not yet built, and no release is cut while it holds a row.

## Layout of the repository

| folder | holds |
|---|---|
| tech/ | slice plan constants, size table reader, schematic filler, pin check on OpenROAD's LEF reader |
| magic/ | slice library, C-element slice, generator driver, LEF pass |
| cells/NAME/ | schematic template, size tables, layout generator, Verilog body |
| char/ | characteriser, Liberty writer and the Verilog specify writer |
| bench/ | ring decks of st_sstfb_1 and st_gasp_1, one per token count, with their generator ring_decks.tcl; the protocol benches of both cells; their figure readers (ring.tcl, protocol.tcl, protocol_gasp.tcl, floats.tcl) and a text waveform printer |
| block/ | route check, and the FIFO block fifo_bd: Verilog generator, flow, GDS merge and gate-level testbench |
| lef/ lib/ verilog/ | committed LEF abstracts, Liberty and Verilog, written by `make views` |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | tcltest suites, cases, planted faults |
| doc/ | datasheet and design review |
