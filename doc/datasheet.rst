===========================
orrery-slice cell library
===========================

1 The library
=============

orrery-slice is a library of single-track asynchronous cells for the IHP
SG13G2 process. Every cell is a full-custom bit slice on the kit's CoreSite,
drawn by a Tcl generator in Magic with the kit's own technology file, so that
slices abut the kit's sg13g2_stdcell gates and are placed and routed with them
in OpenROAD. Each slice is extracted and simulated in ngspice at the two
corners of the kit's typical and slow Liberty.

The corners are listed below. They are the specification's, given in
signoff/stlib.limits.toml.

====== ======= ======= ============
corner models  VDD     temperature
====== ======= ======= ============
tt     mos_tt  1.20 V  25 C
ss     mos_ss  1.08 V  125 C
====== ======= ======= ============

The cells drawn so far are st_c2_1, st_ac2_1, st_tap_1 and st_fill_1. The
single-track buffers, GasP stage, completion detectors and the remaining
C-element follow, and every one of them stands on signoff/pending until it is
built.

2 Slice plan
============

2.1 Row, rails and tracks
-------------------------

The constants below are held once in tech/slice.tcl, which the generators,
the LEF pass and the pin check all read.

================= ========================================== ==============================================
item              value                                      reason
================= ========================================== ==============================================
height            3.78 um, 9 Metal1 tracks of 0.42 um        equal to the kit's CoreSite
width             a multiple of the 0.48 um site             placement on CoreSite
rails             Metal1, 0.44 um wide, centred on y = 0     rails merge with the neighbours' in a row and
                  and y = 3.78                               across flipped rows
Metal1 tracks     horizontal, y = 0.42 k, signal pins on     a Via1 pad on k = 1 or 8 lies within 0.12 um of
                  k = 2 to 7                                 a rail, against M1.b (0.18) and M1.e (0.22)
Metal2 tracks     vertical, x = 0.48 k, pins on interior     the technology LEF's Metal2 pitch and offset
                  tracks
NWell             y 1.75 to 4.17, x -0.24 to width + 0.24    merges with the kit's wells in a row and with
                                                             the flipped row above
pSD               PMOS band, x -0.07 to width + 0.07,        Magic derives pSD from diffusion, and the
                  y 1.76 to 3.60, from one Magic mask hint   derived edges left pSD.b notches against kit
                                                             cells
ties              p+ under VSS and n+ under VDD across the   the kit's cells tie their wells in every cell,
                  width, Activ y -0.15 to 0.15 and 3.63 to   and contacts on site centres keep Cnt.b to any
                  3.93, contacts at x = 0.24 + 0.48 k        neighbour
pins              Metal1 shape holding a Via1 pad            every pin reachable on Metal1 and on Metal2
                  (0.29 x 0.21 um) centred on a Metal2
                  track and a Metal1 track k = 2 to 7, and
                  a 0.20 x 0.72 um Metal2 stub on that
                  track (M2.a, M2.d)
================= ========================================== ==============================================

A block's core origin must sit on a multiple of 0.48 um in x and 0.42 um in
y, or the slice pins fall between the block's tracks.

2.2 Device bands
----------------

The generators place transistors in two bands and route their gates through
a gap between them. The values are held in magic/slice.tcl.

=========================== ================ ==============================================
item                        value            reason
=========================== ================ ==============================================
NMOS diffusion              from y = 0.48    nFET 0.30 um from the tie's pSD (pSD.j)
NMOS diffusion, highest top y = 1.44         N-diffusion 0.31 um from NWell (NW.d)
PMOS diffusion              up to y = 3.30   pFET 0.33 um from the n tie (pSD.i, pSD.d1)
PMOS diffusion, lowest foot y = 2.32         0.14 um from a poly contact on the upper gap row
gap rows for poly contacts  y = 1.68, 2.10   Metal1 tracks k = 4 and 5, so gap wires can
                                             carry pin pads
NMOS contacts               y 0.55 to 1.345  clear of a Via1 pad on the lower gap row
PMOS contacts               y 2.435 to 3.23  clear of a Via1 pad on the upper gap row
=========================== ================ ==============================================

NMOS diffusions are aligned at their foot and PMOS diffusions at their top,
so a narrow device leaves the gap wider. Where a contact's diffusion is
taller than the gate beside it, the gate moves 0.03 um further from the
contact, so that the step in the diffusion keeps Gat.d from the poly.

2.3 Traps in the kit and in Magic
---------------------------------

The following must be kept by every generator.

- Well ties are drawn with Magic's ``psd`` and ``nsd`` and their ``psc`` and
  ``nsc`` contacts. Magic's ``ptap`` and ``ntap`` extract as devices, and
  ``ntap`` puts nBuLay over the whole well, after which every PMOS reads
  back as a pnpMPA.
- The boundary comes from ``property FIXED_BBOX [box values]`` with the box
  set in microns. Other forms of the value were read as a scaled boundary.
- Magic 8.3.629 applies only the first rectangle of a ``MASKHINTS_PSD``
  property and saves it without its values, so sign-off reads the GDS that
  the generator writes in the same session, never the .mag.
- Magic's drawn ``via1`` must be 0.20 um square to hold a 0.19 um cut. A
  0.19 um drawn via passes Magic's own check and writes no cut.
- st_tap_1 carries no pSD hint, because the hint would dope its n+ column
  p-type.
- Magic writes the poly of every net into the LEF abstract. The LEF pass
  keeps Metal1 and Metal2 only.

3 Cells
=======

3.1 Cell list
-------------

The cells drawn so far are listed below. Areas are the figures
CELL.area_um2 of the sign-off run of 2026-12-22 (``signoff run
signoff/stlib.toml``, signoff 1.6c), which equal the boundary.

========= =========================================== ========= ===== ============== =========
cell      function                                    ports     sites size (um)      area um2
========= =========================================== ========= ===== ============== =========
st_c2_1   two-input C-element with staticizer         A B Y     7     3.36 x 3.78    12.701
st_ac2_1  asymmetric C-element, P gates the rise of Y A P Y     7     3.36 x 3.78    12.701
st_tap_1  well and substrate tap                      none      2     0.96 x 3.78    3.629
st_fill_1 filler with rail ties                       none      1     0.48 x 3.78    1.814
========= =========================================== ========= ===== ============== =========

Every cell also has the rails VDD and VSS. The pins of both C-elements sit
on the tracks below.

===== ============== ==============
pin   Metal2 track   Metal1 track
===== ============== ==============
A     1 (x 0.48)     4 (y 1.68)
B, P  2 (x 0.96)     5 (y 2.10)
Y     5 (x 2.40)     5 (y 2.10)
===== ============== ==============

st_tap_1 adds to the rail ties a p+ column that rises from VSS to y = 1.17
and an n+ column that falls from VDD to y = 2.27, both on x = 0.48. It is
the tap that sign-off places between row cells.

3.2 Device sizes
----------------

Sizes are held in cells/NAME/sizes.tcl, the one table that both the layout
generator and the schematic template read, and cells/NAME/sizes.first.tcl
keeps the first sizing. Every channel length is 0.13 um except the
staticizer's. Widths and lengths are in microns.

========================= ======== ======== ==========================================
size                      st_c2_1  st_ac2_1 device
========================= ======== ======== ==========================================
wn_stack                  0.64     0.64     each NMOS of the two-high pull-down stack
wp_stack                  0.96              each PMOS of the two-high pull-up stack
wp_a                               0.64     the pull-up PMOS gated by A alone
wn_out                    0.64     0.64     output inverter NMOS
wp_out                    0.96     0.96     output inverter PMOS
wn_keep                   0.30     0.30     staticizer NMOS
wp_keep                   0.30     0.30     staticizer PMOS
l_keep                    0.40     0.40     staticizer channel length
========================= ======== ======== ==========================================

3.3 Function
------------

Both C-elements hold their state on an internal node X, with Y the inverse
of X, and a staticizer (a weak inverter from Y back to X) keeps X while the
inputs disagree. The next value of Y is given below. The Verilog bodies are
user-defined primitives with the same tables.

========= ===========================================
cell      next Y
========= ===========================================
st_c2_1   A when A = B, otherwise Y
st_ac2_1  0 when A = 0, 1 when A = P = 1, otherwise Y
========= ===========================================

4 Timing and power
==================

4.1 Characterisation
--------------------

The characteriser (char/characterise.tcl) simulates the netlist that
``signoff extract`` writes to build/extracted, which is also the netlist that
sign-off simulates again. It runs ngspice at every corner of the limits
file, one thread a run and at most one run a processor, and writes one
library a corner (build/lib/st_tt_1p20V_25C.lib and
build/lib/st_ss_1p08V_125C.lib). One ngspice process runs the whole table of
one arc. Inputs are straight ramps, and the table's slew is the 20% to 80%
time of the output. Delays are taken at 50% of VDD.

The table axes are a subset of the kit's own, so the figures can be read
beside sg13g2_stdcell's.

================= ==============================================
axis              points
================= ==============================================
input slew (ns)   0.0186, 0.0966, 0.3294, 1.263, 2.5074
load (pF)         0.001, 0.0234, 0.0648, 0.18, 0.3
================= ==============================================

An arc whose ``when`` allows more than one side state (the fall of
st_ac2_1's Y from A, with P high or low) is simulated from each, and every
grid point takes the side state with the greater delay, together with that
side state's slew and energy. Leakage is read from the DC operating point of
every state that the cell can hold, with the output started at the state's
level. A transient hold reads far more, because the middle node of an open
stack creeps towards its final level for microseconds after the edge that
isolated it. Pin capacitance is the charge drawn from the input source over
the swing, and internal energy is the energy drawn from VDD less leakage and,
on a rising output, the load's CV\ :sup:`2`.

The maximum time step of 10 ps was chosen from a comparison with a 1 ps
step on the whole table of one arc, the fall of st_c2_1's Y from A with B
low (``tclsh char/stepcheck.tcl st_c2_1 1 tt``, and ``ss``, run on
2026-12-22). The greatest differences are given below. The 1 ps runs took
eight times as long.

====== ===================== ===================== ==================
corner delay, greatest diff  slew, greatest diff   ngspice time
====== ===================== ===================== ==================
tt     1.24 ps (18.6 ps, 1   0.70 ps (1263 ps,     3.5 s against
       fF, of 195 ps)        1 fF, of 61 ps)       28.8 s
ss     1.00 ps (18.6 ps, 1   0.52 ps (96.6 ps,     3.5 s against
       fF, of 265 ps)        1 fF, of 79 ps)       28.9 s
====== ===================== ===================== ==================

4.2 State in Liberty
--------------------

The state of both C-elements is written as a Liberty statetable on the
internal node IQ, and Y carries ``state_function : "IQ"``. Each arc carries
the ``when`` condition under which its edge can happen (A rises Y only when B
is high, for example).

A latch group was tried as well, with st_c2_1 written as a latch that is
open while its inputs agree (``enable : "(A&B)|(!A&!B)"``, ``data_in :
"A"``, and ``function : "IQ"`` on Y). The readers took the two forms as
listed below (OpenSTA 3.1.0 and Yosys 0.69, tests liberty-2.1 to liberty-2.3 of
tests/liberty.test).

================================ ======================= =========================
reader                           statetable              latch group
================================ ======================= =========================
OpenSTA read_liberty             read, no warning        Warning 1121, no latch
                                                         enable found for A to Y
Yosys read_liberty -lib          read as black boxes     read as black boxes
Yosys read_liberty (model)       ERROR, missing function read
                                 on output IQ
signoff logic and liberty        pass                    not run, OpenSTA's
                                                         warning fails liberty
================================ ======================= =========================

The statetable is kept. OpenSTA looks for a latch's enable among the pins
and expects its timing to run from that pin, and a C-element has no such
pin, because both inputs are at once data and enable. The statetable leaves
every arc combinational under its ``when``, which is what a C-element does.
Yosys is the one reader that refuses it, and only when it is asked to build
a model of the cell, so the C-elements are black boxes to Yosys and stand on
signoff/pending as a tool row. Neither Yosys frontend reads the
user-defined primitives of verilog/st_cells.v either, so a design is
synthesised with the C-elements instanced by hand.

4.3 Figures
-----------

The figures below come from the characterisation run of 2026-12-22
(``make all``, which runs ``tclsh char/characterise.tcl st_c2_1 st_ac2_1``)
and were read from the committed libraries with OpenSTA. Delay and slew are
given at 96.6 ps input slew and 23.4 fF load, which is also the point of the
Verilog specify delays.

=========== ====== ========== ========= ========= ========= ========= ====================
cell        corner area um2   arc       delay ps  slew ps   pin fF    leakage pW
=========== ====== ========== ========= ========= ========= ========= ====================
st_c2_1     tt     12.701     A rise Y  195.5     138.5     A 2.27    162.9
                              A fall Y  374.5     146.4     B 2.30
st_c2_1     ss     12.701     A rise Y  293.5     213.8     A 2.17    832.3
                              A fall Y  494.4     223.6     B 2.23
st_ac2_1    tt     12.701     A rise Y  196.1     138.5     A 2.08    153.7
                              A fall Y  268.8     127.0     P 1.11
st_ac2_1    ss     12.701     A rise Y  294.4     213.8     A 2.00    833.3
                              A fall Y  372.8     200.3     P 1.10
=========== ====== ========== ========= ========= ========= ========= ====================

The fall of st_c2_1's Y is about twice as slow as its rise, and grows
faster with load than the rise does. X rises through two PMOS in series
against the staticizer's NMOS, which holds X low until Y has fallen far
enough, so a slow Y keeps the fight going. The sizing loop will weigh this
against area.

The sign-off run of 2026-12-22 (signoff 1.6c) simulated every table again
at one grid point and at its sharp bends, and every delay and slew was within
5% or 2 ps of the library. Pin capacitance, leakage and the energies were
within its factor of 1.35.

5 Routed block
==============

5.1 Bundled-data FIFO
---------------------

fifo_bd is a four-phase bundled-data FIFO, 8 bits wide and 4 stages deep,
placed and routed with the kit's cells so that every row cell of the library
is used in a real block. Each stage is controlled by an st_c2_1, whose output
c_i rises when the stage before holds a token and the stage after is empty,
and falls when the stage before is empty and the stage after has taken the
token. Each stage holds its byte in eight sg13g2_dlhq_1 latches, whose gate
is the inverse of c_i, so the latches are transparent while the stage is
empty and close as c_i rises. A sg13g2_dlygate4sd1_1 on each request between
stages keeps the next stage's latches open until the byte has passed the
latches before them.

The input request passes through st_ac2_1, with rin on A and rin delayed by
two sg13g2_dlygate4sd3_1 on P. The request into the first stage therefore
rises only after that delay, which stands for the settling of the data, and
falls as soon as rin falls. A reset (rst_n low) forces both inputs of every
C-element low, which empties every stage. The structural Verilog is written
by block/fifo_bd/generate.tcl, so the block needs no synthesis.

The ports are listed below.

========= ========= ====================================================
port      direction function
========= ========= ====================================================
rst_n     input     reset, active low, with rin and aout held low
rin       input     input request
ain       output    input acknowledge
din[7:0]  input     input data
rout      output    output request
aout      input     output acknowledge
dout[7:0] output    output data
========= ========= ====================================================

Both channels follow the four-phase protocol with early data validity. The
sender sets din before it raises rin and holds it until ain has risen, and
it raises rin again only after ain has fallen. dout is valid while rout is
high, and the receiver raises aout after it has taken the byte and lowers
it after rout has fallen. A full stage needs an empty stage behind it, so
the four stages hold at most two bytes.

5.2 Place and route
-------------------

block/fifo_bd/flow.tcl places and routes the block in OpenROAD with the
kit's own sg13g2_tech.lef, a die origin of 0,0 on CoreSite, tracks of
0.48 um in x and 0.42 um in y on Metal1 to Metal5, st_tap_1 by tapcell,
st_fill_1 with the kit's fill and decap cells by filler_placement, and a
Metal4 and Metal5 ring for the supplies. Taps are placed 10 um apart, so
every tie is well within the kit's 20 um latch-up distance. The detailed
router runs with seed 1 on two threads, and two runs give the same DEF. The
figures below come from the run of 2026-12-22 (``make block`` within ``make
check``), printed by the flow and by the route check.

========================== ==============================================
figure                     value
========================== ==============================================
instances                  220: 57 logic, 30 st_tap_1, 133 fill and decap
core                       47.52 x 49.14 um (2335.1 um2), 13 rows
die                        62.88 x 64.26 um (4040.7 um2)
utilisation                0.578 (logic and taps over the core)
wire length                858 um (Metal2 and Metal3)
detailed-route violations  0
pins without access point  none of 159 signal pins (block/routecheck.tcl)
run time                   3.6 s for the flow and the GDS merge
========================== ==============================================

5.3 Gate-level test and throughput
----------------------------------

block/fifo_bd/gatelevel.tcl simulates the routed netlist in Icarus with the
library's Verilog and the kit's own sg13g2_stdcell.v and sg13g2_udp.v, and
annotates the SDF that the flow writes at tt. The testbench resets the
block, sends 64 bytes from seed 3911 with random sender and receiver delays
(slow receiver in one quarter, slow sender in another), and then 32 bytes
with an environment that answers at once, and checks every byte in order.
Icarus annotates the kit cells and the wires from the SDF but skips every
COND entry, so the C-elements keep the delays of their specify blocks (tt,
96.6 ps input slew, 23.4 fF). Icarus also runs no timing check, so the
latches' set-up and hold are not judged by this test.

The run of 2026-12-22 (``make gatelevel`` within ``make check``) passed 64
bytes in order, and the cycle at full rate was 2.170 ns, 461 million bytes a
second. The input stage limits the cycle. Summed by hand from the same
delays, its loop (rin rising through the two delay gates, st_ac2_1, the
AND gate, st_c2_1 and the buffer to ain, then rin falling through st_ac2_1,
the AND gate, st_c2_1 and the buffer) comes to 2.113 ns before wires,
within 3% of the simulation. 0.713 ns of it is the delay line, which is the
margin given to the sender's data.

6 Sign-off
==========

The sign-off run of 2026-12-22 (``signoff run signoff/stlib.toml`` within
``make check``, signoff 1.6c) ended SIGNOFF PASS, with spec and goals not
applicable because no specification row or goal is set yet. The checks and
their outcomes are given below.

========= ======== ============================================================
check     items    outcome
========= ======== ============================================================
drc       4 of 4   pass, all four cells
abutment  1 of 1   pass, 84 side-by-side junctions in 10 rows with kit cells
lvs       8 of 8   pass
pex       4 of 4   pass
lef       12 of 12 pass
original  2 of 2   pass, the cells with devices
logic     9 of 9   pass, both C-elements at tt and ss
liberty   30 of 30 pass, both libraries
arcs      62 of 62 pass, both C-elements at tt and ss
rebuilt   7 of 7   pass, committed LEF, Liberty and Verilog equal the build
routed    6 of 6   pass, fifo_bd uses every row cell as drawn, DRC and LVS clean
lock      2 of 2   pass
faults    1 of 1   pass, pin A of st_c2_1 moved off its Metal2 track is caught
========= ======== ============================================================

The density and antenna rules are not run on single cells. The verdict
covers only the cells built so far. signoff/pending still lists the cells,
benches, studies and faults of the library not yet built, so no release is
cut.
