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

Nothing is claimed at other supplies, temperatures or process models.
st_c2_1 fails to fall at the fs models at 1.08 V and -40 C.

The cells drawn so far are st_c2_1, st_ac2_1, st_sstfb_1, st_gasp_1,
st_tap_1 and st_fill_1. The dynamic single-track buffer, the completion
detectors and the remaining C-element follow, and every one of them stands
on signoff/pending until it is built.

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
CELL.area_um2 of the sign-off run of section 6 (``bash .ci/run`` at commit
4bae50f, signoff 1.6c), which equal the boundary.

========== =========================================== ============== ===== ============== =========
cell       function                                    ports          sites size (um)      area um2
========== =========================================== ============== ===== ============== =========
st_c2_1    two-input C-element with staticizer         A B Y          7     3.36 x 3.78    12.701
st_ac2_1   asymmetric C-element, P gates the rise of Y A P Y          7     3.36 x 3.78    12.701
st_sstfb_1 1-of-2 static single-track full buffer      L0 L1 R0 R1 RN 50    24.00 x 3.78   90.720
st_gasp_1  GasP stage with its self-resetting NAND     L R G RN       25    12.00 x 3.78   45.360
st_tap_1   well and substrate tap                      none           2     0.96 x 3.78    3.629
st_fill_1  filler with rail ties                       none           1     0.48 x 3.78    1.814
========== =========================================== ============== ===== ============== =========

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

3.4 Static single-track full buffer
-----------------------------------

st_sstfb_1 is a 1-of-2 static single-track full buffer. It passes one token
a transaction from its left channel (L0, L1) to its right channel (R0, R1),
each channel being two single-track rails on which a high rail is a token of
that value. A rail is driven high by its sender and low by its receiver, and
between those pulses it is held statically by the side that drove it last,
as the static single-track protocol requires. The stage holds one token.

The ports are listed below.

===== ========= =================================================
port  direction function
===== ========= =================================================
L0 L1 inout     left channel, driven high by the stage before and
                low by this stage
R0 R1 inout     right channel, driven high by this stage and low
                by the stage after
RN    input     reset, active low
===== ========= =================================================

The stage follows the description of the single-track full buffer in
"Theory, Implementations and Applications of Single-Track Designs",
section 2.3.4, and of the static single-track interface in section 2.3.5.
Only the text of those sections is available, so the transistor table below
is this library's own. The last column gives the sentence of the reference
that each group follows, or says that the group is the library's own.

============== ==== ============ ======= ========================================= ==========================================
devices        type size         gate    role                                      follows
============== ==== ============ ======= ========================================= ==========================================
XN1 XN2        N    wn_eval      L0, L1  evaluate: a token on L lowers S0 or S1    2.3.4, the token "is processed lowering
                                                                                   the state signal S"
XN3            N    wn_foot      B       foot of both evaluate paths, off while R  2.3.4, B "deactivates the NMOS transistor
                                         holds a token                             at the bottom of the N-stack"
XP1 XP2        P    wp_pre       B       restore S0 and S1 while R holds a token   2.3.4, "activates the two PMOS transistors
                                                                                   at the top of the N-stack, restoring S"
XP3 XP4        P    wp_keep,     A       keep S0 and S1 high while both are high   library's own (dynamic node keeper)
                    l_keep
XP5 XP6 XN4    P, N wp_scd,      S0, S1  A = NAND(S0, S1), the state completion    2.3.4, the SCD asserts A
XN5                 wn_scd
XP7 XP8 XN6    P, N wp_rcd,      R0, R1  B = NOR(R0, R1), the right completion     2.3.4, the RCD asserts B when R is empty
XN7                 wn_rcd
XP9 XP10       P    wp_drive     S0, S1  sender's pulsed pull-up of R0, R1 (M1)    2.3.5, "driving the wire high by turning
                                                                                   M1 on"
XN8 XN9        N    wn_hold      S0, S1  hold-low, off while the sender drives     2.3.5, M2 is on while the wire is idle low
                                         (M2)
XN10 XN11      N    wn_hold,     K0, K1  hold-low holder (M3)                      2.3.5, "INV_HI turns M3 on" to drive the
                    l_hold                                                         wire low
XP11 XP12 XN12 P, N wp_hi, wn_hi R0, R1  INV_HI, K = not R, a high threshold       2.3.5, INV_HI
XN13
XN14 XN15      N    wn_drive     A       receiver's pulsed pull-down of L0, L1     2.3.5, "the receiver drives the wire low
                                         (M6)                                      by turning M6 on"
XP13 XP14      P    wp_hold      A       hold-high, off while the receiver drives  2.3.5, M5 is on while the wire is idle
                                         (M5)
XP15 XP16      P    wp_hold,     M0, M1  hold-high holder (M4)                     2.3.5, INV_LO "turns M4 on which then
                    l_hold                                                         statically drives the wire high"
XP17 XP18 XN16 P, N wp_lo, wn_lo L0, L1  INV_LO, M = not L, a low threshold        2.3.5, INV_LO
XN17
XP19 XN18      P, N wp_rst_inv,  RN      RST = not RN                              library's own (reset)
                    wn_rst_inv
XP20 XP21      P    wp_rst       RN      reset raises S0 and S1                    library's own (reset)
XN19 to XN22   N    wn_rst       RST     reset empties L0 L1 R0 R1                 library's own (reset)
============== ==== ============ ======= ========================================= ==========================================

A transaction runs as follows. With R empty, B is high. A token raising L0
turns on XN1, so S0 falls, XP9 raises R0 and A rises. A turns on XN14,
which pulls L0 low, and turns off XP13, so the stage's own hold-high lets
go of L0 first. R0 high brings B low, so XP1 restores S0, which ends the
pulse on R0 and, through the NAND, the pulse on A. R0 is then held high by
the next stage's hold-high until that stage takes the token, and L0 is held
low by the hold-low of the stage before. The pulse on S0 thus lasts three
transitions (S0, R0, B), as in the reference, but its width is measured
here rather than taken as a limit.

Every channel rail is driven at all times outside a hand-over. The
hold-high and hold-low holders and the keepers on S are the only devices
longer than 0.13 um. Reset (RN low) raises S0 and S1, which brings A low,
and empties all four rails, so B rises. The reset NMOS devices must pull a
full rail low against the next stage's hold-high, whose holder is long.

The sizes of st_sstfb_1 are listed below, from cells/st_sstfb_1/sizes.tcl,
beside the first sizing of sizes.first.tcl. They were changed to meet the
protocol rows of section 4.5, which gives the reasons.

======================= =========== =========== ================================================
size                    value um    first um    devices
======================= =========== =========== ================================================
wn_eval                 0.64        0.64        XN1 XN2
wn_foot                 0.64        0.64        XN3
wp_pre                  0.85        0.50        XP1 XP2
wp_keep, l_keep         0.15, 0.40  0.15, 0.40  XP3 XP4
wp_scd, wn_scd          0.65, 0.85  0.50, 0.50  XP5 XP6, XN4 XN5
wp_rcd, wn_rcd          0.60, 0.40  0.64, 0.30  XP7 XP8, XN6 XN7
wp_drive                1.05        1.00        XP9 XP10, drawn as two fingers of half width
wn_hold, l_hold         0.50, 0.40  0.30, 0.40  XN8 XN9 at 0.13 um long, XN10 XN11 at l_hold
wp_hi, wn_hi            0.50, 0.15  0.50, 0.15  XP11 XP12, XN12 XN13
wn_drive                0.95        0.64        XN14 XN15
wp_hold, l_hold         0.45, 0.40  0.30, 0.40  XP13 XP14 at 0.13 um long, XP15 XP16 at l_hold
wp_lo, wn_lo            0.15, 0.50  0.15, 0.50  XP17 XP18, XN16 XN17
wp_rst_inv, wn_rst_inv  0.30, 0.15  0.30, 0.15  XP19, XN18
wp_rst                  0.30        0.30        XP20 XP21
wn_rst                  0.30        0.30        XN19 to XN22
======================= =========== =========== ================================================

The layout is drawn by cells/st_sstfb_1/st_sstfb_1.tcl on the same slice
library as the C-elements, in seven blocks from left to right: the receiver
of L0, the receiver of L1, the NAND with the B gates, the reset, the sender
of R0, the NOR, and the sender of R1. Nets between blocks (E, S0, S1, A, B
and RST) run on Metal2 at the heights of Metal1 tracks 2 to 5, except S1
from receiver 1 to XP21, which runs at the height of track 7 between the L1
and RN pins. The NAND's gate contacts sit on the two inner gap rows, clear
of diffusions up to 0.96 um wide. Nets inside a block run on four Metal1 rows in the gap between
the bands. The generator's header holds the stick diagram. The pins are
placed as below, all on Metal1 track 7, so that abutted stages line up
channel by channel.

===== ============== ==============
pin   Metal2 track   Metal1 track
===== ============== ==============
L0    5 (x 2.40)     7 (y 2.94)
L1    14 (x 6.72)    7 (y 2.94)
RN    30 (x 14.40)   7 (y 2.94)
R0    37 (x 17.76)   7 (y 2.94)
R1    45 (x 21.60)   7 (y 2.94)
===== ============== ==============

The generator labels S0, S1, A, B, K0, K1, M0, M1 and RST, and the netlist
that ``signoff extract`` writes keeps them (in lower case) for the benches.
The rules below shaped the layout, in addition to those of section 2.3.

- Metal1 rows on tracks 3 and 6 clear the contact straps (M1.b) only if
  the contacts keep to the rail side of each band, with NMOS cuts ending at
  y = 0.925 and PMOS cuts starting at y = 2.855, so each contact has one
  cut.
- A contact needs 0.30 um of diffusion even beside a 0.15 um device
  (Cnt.c), and the step costs 0.03 um of gate spacing (Gat.d).
- A strap that joins N and P one column away leaves too little room for a
  poly contact (M1.b), so such poly contacts move 0.09 um away from it.
- Two vias of one net must stay 0.22 um apart (V1.b). Where they would not,
  one is dropped and the two are joined on Metal1.
- A pin's 0.72 um Metal2 stub blocks the Metal2 tracks on either side of
  it (M2.b), which is why the pins share track 7 and passing Metal2 uses the
  heights of tracks 2 to 5.
- S1 is kept off track 6, beside RST on track 5. RST falls as RN is
  released while S1 is held by its keeper alone, and the charge coupled
  from track 5 pulled S1 below 95% of VDD.
- A 1.0 um PMOS would reach below y = 2.32, too near a poly contact on the
  upper gap row, so the drivers are folded into two fingers.
- The pin check needs every Metal2 shape of a pin net on a track, so pin
  nets are wired on Metal1 only, apart from their stubs.
- The LEF lists the pins in the order they are drawn, and signoff's lvs
  compares it with the schematic's port order, so pins are drawn in that
  order.

3.5 GasP stage
--------------

st_gasp_1 is a GasP stage, the control of one column of a bundled-data
pipeline. Its wires L and R are single-track, and a low wire holds a request
token. The stage takes a token from L when R is empty (high), restores L
high, drives R low and pulses G, which opens the column's latches. Between
hand-overs each wire is held by a weak keeper of the side that drove it
last, so that no wire floats.

The ports are listed below.

===== ========= =================================================
port  direction function
===== ========= =================================================
L     inout     left wire, driven low by the stage before and
                restored high by this stage
R     inout     right wire, driven low by this stage and restored
                high by the stage after
G     output    latch enable, a high pulse for each token passed
RN    input     reset, active low
===== ========= =================================================

The stage follows the description of GasP in "Theory, Implementations and
Applications of Single-Track Designs", section 2.3.1. Only the text of that
section is available, so the transistor table below is this library's own.
The last column gives the sentence of the reference that each group
follows, or says that the group is the library's own.

============== ==== ============== ======= ========================================= ==========================================
devices        type size           gate    role                                      follows
============== ==== ============== ======= ========================================= ==========================================
XP1 XN1        P, N wp_li, wn_li   L       LB = not L, so a token on L raises LB     2.3.1, "When L is driven low by the left
                                                                                     environment, the self-resetting NAND will
                                                                                     fire, driving A low"
XP2 XN2        P, N wp_ri, wn_ri   R       RB = not R                                2.3.1, "avoiding re-evaluation until after
                                                                                     R is restored high by the right
                                                                                     environment"
XP3 XN3        P, N wp_rbb,        RB      RBB = R delayed by two inverters, so      library's own (the pulse on A is ended
                    wn_rbb                 that the restore of L ends the pulse on   by L)
                                           A before the fall of R can
XP4 XP5 XP6    P, N wp_nand,       LB,     A = NAND(LB, RBB, RN), the                2.3.1, "the self-resetting NAND will fire,
XN4 XN5 XN6         wn_nand        RBB, RN self-resetting NAND                       driving A low"
XP7 XN7        P, N wp_ab, wn_ab   A       AB = not A                                library's own (R is driven low by an
                                                                                     NMOS)
XP8            P    wp_drive       A       restores L high while A is low            2.3.1, "This will restore L"
XN8            N    wn_drive       AB      drives R low while A is low               2.3.1, "and drive R low, propagating the
                                                                                     signal"
XP9 XN9 XP10   P, N wp_gb, wn_gb,  AB, GB  G = AB through two inverters, the latch   2.3.1, "activate the data latches"
XN10                wp_g, wn_g             enable
XP11           P    wp_keep,       LB      keeps L high after the restore            library's own (keeper of the side that
                    l_keep                                                           drove last)
XN11           N    wn_keep,       RB      keeps R low after the drive               library's own (keeper of the side that
                    l_keep                                                           drove last)
XP12 XP13      P    wp_rst         RN      reset restores L and R high               2.3.1, "after reset, L, R, and A are high"
============== ==== ============== ======= ========================================= ==========================================

A transaction runs as follows. With R empty, RB is low and RBB high. A
token lowering L raises LB, so A falls. XP8 restores L high, AB rises, XN8
drives R low and G rises. L high brings LB low, which ends the pulse on A
after three transitions (A, L, LB), as in the reference, while the fall of R
is still passing through RB and RBB. RBB low then holds A high until the
stage after restores R high. L is held high by XP11 and R low by XN11 until
a neighbour drives them. Reset (RN low) turns on XP12 and XP13, which pull
L and R high, and holds A high through XP6, with XN6 open. A full wire is
held low by XN11 of the stage on its left, which the wire's reset PMOS (XP12
on L, XP13 on R) must overpower. The keepers are the only devices longer
than 0.13 um.

The sizes of st_gasp_1 are listed below, from cells/st_gasp_1/sizes.tcl,
beside the first sizing of sizes.first.tcl. The keepers are twice their
first width, because at the first width the reset row failed at the greatest
load (section 4.7). The keeper that holds an empty wire did not bring it back
within 5% of VDD between two aggressor edges.

=================== =========== =========== ================================================
size                value um    first um    devices
=================== =========== =========== ================================================
wp_li, wn_li        0.64, 0.30  0.64, 0.30  XP1, XN1
wp_ri, wn_ri        0.30, 0.50  0.30, 0.50  XP2, XN2
wp_rbb, wn_rbb      0.60, 0.30  0.60, 0.30  XP3, XN3
wp_nand, wn_nand    0.30, 0.90  0.30, 0.90  XP4 XP5 XP6, XN4 XN5 XN6
wp_ab, wn_ab        0.95, 0.50  0.95, 0.50  XP7, XN7
wp_drive            1.50        1.50        XP8, drawn as two fingers of half width
wn_drive            0.95        0.95        XN8
wp_gb, wn_gb        0.90, 0.60  0.90, 0.60  XP9, XN9
wp_g, wn_g          1.90, 0.95  1.90, 0.95  XP10, XN10, each drawn as two fingers of half
                                            width
wp_keep, wn_keep,   0.30, 0.30, 0.15, 0.15, XP11, XN11
l_keep              0.40        0.40
wp_rst              0.30        0.30        XP12 XP13
=================== =========== =========== ================================================

The layout is drawn by cells/st_gasp_1/st_gasp_1.tcl on the slice library,
in four blocks from left to right: the L inverter, keeper, drivers and
reset, then the NAND, then the R driver, reset, keeper and inverters, and
last the AB inverter and the G buffer. XP8 and XP10 are folded because
PMOS of 1.5 and 1.9 um do not fit the band, and XN10 is folded with XP10 so
that each G finger pairs an NMOS and a PMOS on one gate. The nets between
blocks (A, LB, RBB and AB) run on Metal2, and nets inside a block on four
Metal1 rows in the gap between the bands. The generator's header holds the
stick diagram. The pins are placed as below.

===== ============== ==============
pin   Metal2 track   Metal1 track
===== ============== ==============
L     3 (x 1.44)     7 (y 2.94)
R     14 (x 6.72)    6 (y 2.52)
G     23 (x 11.04)   6 (y 2.52)
RN    9 (x 4.32)     5 (y 2.10)
===== ============== ==============

L is pinned near the left edge and R at the right end of the R block, so
that R of one stage and L of the next abutted stage lie 6.72 um apart. R's
Metal2 stub points up, clear of the A Metal2 below it. The generator labels
A, AB, LB, RB, RBB and GB, and the netlist that ``signoff extract`` writes
keeps them (in lower case) for the benches. The rules below shaped the
layout, in addition to those of sections 2.3 and 3.4.

- RN joins the reset devices of both wires, which lie on either side of the
  A strap that ends the NAND. The pin check allows a pin net no Metal2 off a
  Metal2 track, so RN crosses the strap on poly, in a space of 0.35 um
  after the NAND that holds the RN poly contact and the A strap.
- XN8 and XP13 share the R contact and one gate column, whose poly is cut
  between the AB contact below (top at y = 1.83) and the RN strap above
  (bottom at y = 2.035), 0.205 um apart against Gat.b (0.18 um).
- A poly contact between two gates of its own net sits on a strap as high
  as its pad, because a thin strap left notches under Gat.b.
- Poly contact pads on neighbouring gap rows lie 0.12 um apart in height,
  so pads of different nets in neighbouring columns need 0.134 um side by
  side. The AB and GB inverter gates therefore stand 0.05 um further apart
  than the least pitch.
- A and AB switch at once, in opposite directions, so the Metal2 that takes
  A to the AB inverter runs at y = 2.05, 0.79 um above AB's Metal2, the
  highest that the R pin's stub allows.
- A pin's 0.72 um Metal2 stub blocks the Metal2 tracks on either side of
  it (M2.b), so each pin stands clear of the Metal2 that passes.

The cell passed the drawn checks of sign-off as below, in ``signoff run
signoff/stlib.toml --only drc,abutment,lvs,pex,lef,original`` on the sources
of commit c3d2d41, with the keepers at 0.30 um (signoff 1.6c, four cores, 15 s
of wall time).

========== ==================================================================
check      result for st_gasp_1
========== ==================================================================
drc        pass, no violation in the kit's KLayout deck
abutment   pass, no violation on 150 side-by-side junctions in 16 rows
lvs        pass, 24 devices and 6 ports match, port order as the LEF's pins
pex        pass, st_gasp_1.wiring_fF = 11.81
lef        pass, 12.00 by 3.78 um, 6 pins, no metal outside a PIN or OBS
original   pass, differs from all 168 kit cells
========== ==================================================================

The cell is 25 sites wide, and its area (st_gasp_1.area_um2 of the same run)
is 45.36 um2.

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
low (``tclsh char/stepcheck.tcl st_c2_1 1 tt``, and ``ss``, run at commit
86b33e1 on two cores). The greatest differences are given below. The 1 ps
runs took eight times as long.

====== ===================== ===================== ==================
corner delay, greatest diff  slew, greatest diff   ngspice time
====== ===================== ===================== ==================
tt     1.24 ps (18.6 ps, 1   0.70 ps (1263 ps,     3.1 s against
       fF, of 195 ps)        1 fF, of 61 ps)       27.2 s
ss     1.00 ps (18.6 ps, 1   0.52 ps (96.6 ps,     3.2 s against
       fF, of 265 ps)        1 fF, of 79 ps)       26.4 s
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
a model of the cell. Section 7 gives the limitation that follows.

4.3 Figures
-----------

The figures below come from the characterisation of ``make all`` (which
runs ``tclsh char/characterise.tcl st_c2_1 st_ac2_1``) at commit 86b33e1,
whose libraries equal the committed ones byte for byte, and were read from
them with OpenSTA. Delay and slew are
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

The sign-off run of section 6 (commit 4bae50f) simulated the tables of both
cells again at chosen grid points, with pin capacitance, leakage and the
energies, and its arcs check passed all 62 items at tt and ss.

4.4 Ring bench of st_sstfb_1
----------------------------

The ring bench runs rings of nine st_sstfb_1 on the netlist that ``signoff
extract`` writes. Stage j takes channel j-1 and drives channel j, RN is held
high, and the tokens are placed by ``.ic`` on the channel wires. Each token
count is a run of its own, so signoff runs the four side by side at tt and
ss. Every run except the one-token run holds tokens of both values in one
ring, and the one-token run holds two rings, one for each value. The four
decks are written by bench/ring_decks.tcl and are listed below.

================ ====== ============ ============ ======= ========
bench            ring   values       channels     warm-up counted
================ ====== ============ ============ ======= ========
ring_sstfb_one   one0   0            0            2       3
ring_sstfb_one   one1   1            0            2       3
ring_sstfb_two   two    0 1          0 4          4       20
ring_sstfb_three three  0 1 0        0 3 6        4       20
ring_sstfb_four  four   0 1 0 1      0 2 4 6      4       20
================ ====== ============ ============ ======= ========

A run counts transactions on channel 0 of each ring (either rail) and stops
once every ring has counted its warm-up and its counted transactions and the
FO4 ring below has counted 12 periods. Every run also holds one idle stage,
whose supply current is the leakage taken off the energy, and a ring of five
sg13g2_inv_1 that each drive four like them for the FO4 delay. The count of
that ring also ends a run in which a ring has stopped, after six of its
periods for each transaction. A ring that completes fewer transactions gives
a verdict of 0, and the figures that rest on it are left out. bench/ring.tcl
reads the log of a run, with the run's token count, and prints the figures
defined below.

============ ===============================================================
figure       definition
============ ===============================================================
cycle_ps     mean interval between transactions on channel 0 (either
             rail), the lesser of values 0 and 1 in the one-token run
latency_ps   one-token ring period over nine, the greater of values 0 and 1
energy_fj    charge from VDD times VDD over the counted transactions and
             nine stages, less leakage, the greater of values 0 and 1 in the
             one-token run
fo4_ps       FO4 delay of sg13g2_inv_1 in the same run
verdict      1 when every ring of the run completed its transactions
s_pulse_ps   width of the low pulse on S0 of stage 4 in the second pass of
             the token, one-token ring of value 0
a_pulse_ps   width of the high pulse on A of the same stage and pass
============ ===============================================================

The limits are the [[spec]] rows of signoff/stlib.toml, which bind the
figures of each run as listed below. The library's cycle is the least over
one to four tokens, but a [[spec]] row takes the figure of one bench, and
signoff's help gives no [[goal]] that takes a least over several benches at
each corner. The row sstfb_cycle therefore binds the cycle at three tokens,
the count of peak throughput. That cycle is never less than the least, so
the row fails whenever a bound on the least would. Rows on energy and
verdict bind every run, which is the same as a bound on the greatest over
the counts.

============================ ==================== ==========================
figure                       ring_sstfb_one       two, three and four
============================ ==================== ==========================
cycle_ps                     sstfb_cycle_one      sstfb_cycle (three),
                             (stretch)            sstfb_cycle_two and
                                                  sstfb_cycle_four (stretch)
latency_ps                   sstfb_latency        not printed
energy_fj                    sstfb_energy_one     sstfb_energy_two,
                                                  sstfb_energy_three,
                                                  sstfb_energy_four
fo4_ps                       sstfb_fo4            printed, no row
verdict                      sstfb_verdict_one    sstfb_verdict_two,
                                                  sstfb_verdict_three,
                                                  sstfb_verdict_four
s_pulse_ps, a_pulse_ps       stretch rows         not printed
============================ ==================== ==========================

4.4.1 Figures
~~~~~~~~~~~~~

The figures below come from ``signoff sim signoff/stlib.toml ring_sstfb_WORD
--corner tt`` and ``--corner ss`` for each of the four benches, with
``--schematic`` on the filled schematic, run with signoff 1.6c on the
sources of commit 7f56843. The rows that bind each figure are named in the
table above.

==================== ============ ============ ============ ============
figure               schematic tt schematic ss extracted tt extracted ss
==================== ============ ============ ============ ============
cycle_ps, 1 token    1098.7       1739.2       1436.3       2340.8
cycle_ps, 2 tokens   557.7        883.0        849.7        1394.8
cycle_ps, 3 tokens   419.3        659.9        647.8        1049.4
cycle_ps, 4 tokens   513.7        810.1        770.9        1247.8
latency_ps           122.3        193.8        186.3        305.9
energy_fj, 1 token   56.15        44.13        80.80        64.94
energy_fj, 2 tokens  56.22        44.18        77.90        62.58
energy_fj, 3 tokens  55.84        43.91        78.92        63.53
energy_fj, 4 tokens  56.56        44.55        78.75        63.47
fo4_ps               78.3         121.4        66.3         104.5
verdict, each run    1            1            1            1
s_pulse_ps           159.7        255.0        233.1        383.8
a_pulse_ps           135.3        217.2        187.7        312.6
==================== ============ ============ ============ ============

Three tokens give the least cycle at both corners. Four tokens congest the
ring, and the intervals between its transactions then vary from about 625 ps
to 915 ps at tt, so its cycle depends on the counted window. The one-token
ring of value 0 is slower than that of value 1 (1677.0 ps against 1436.3 ps
at tt), so it sets the latency. On the extracted netlist it also draws the
greater energy, which lies 0.2 fJ under its limit at tt. The extracted
cell's cycle is about 55% longer than its schematic's at tt and 59% at ss
because of its wiring, whose extracted capacitance is 29.1 fF, 8.3 fF of it
on S0 (the Cw capacitors of st_sstfb_1 in the run folder's cells.spice,
summed). Note that the FO4 of the extracted run comes from the kit
inverter's layout and that of the schematic run from its netlist.

The reference ("Theory, Implementations and Applications of Single-Track
Designs") counts its cycle, its forward latency and its driver pulse
(section 1.2) in transitions, which are gate delays. They are set beside the
extracted figures above, in FO4 of the same run, below. Each is a measured
figure here and no limit.

==================== =================== ============ ============
figure               reference           tt, FO4      ss, FO4
==================== =================== ============ ============
cycle, 3 tokens      6 transitions       9.77         10.04
forward latency      2 transitions       2.81         2.93
pulse width on S     3 transitions       3.51         3.67
pulse width on A     3 transitions       2.83         2.99
==================== =================== ============ ============

4.4.2 Split runs against the whole deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the split, one deck held every ring and ran until the one-token rings
had counted 24 transactions. Its last run (``signoff sim signoff/stlib.toml
ring_sstfb --corner tt`` and ``--corner ss``, signoff 1.6c, commit e6f421f,
extracted netlist) is compared below with the split runs of section 4.4.1.
The whole deck counted 20 transactions after 4 on every ring, and the split
one-token run counts 3 after 2. Each run was pinned to two cores (``taskset
-c 4,5``), and the four split runs of a corner ran side by side.

==================== ============ ============ ============ ============
figure               whole, tt    split, tt    whole, ss    split, ss
==================== ============ ============ ============ ============
cycle_ps, value 0    1677.02      1677.02      2753.46      2753.43
cycle_ps, value 1    1436.29      1436.28      2340.80      2340.78
cycle_ps, 2 tokens   849.74       849.74       1394.83      1394.81
cycle_ps, 3 tokens   647.78       647.78       1049.38      1049.38
cycle_ps, 4 tokens   770.88       770.88       1247.78      1247.79
latency_ps           186.335      186.335      305.940      305.937
energy_fj, value 0   80.802       80.802       64.938       64.937
energy_fj, value 1   74.315       74.315       59.582       59.582
energy_fj, 2 tokens  77.900       77.900       62.583       62.582
energy_fj, 3 tokens  78.919       78.920       63.527       63.526
energy_fj, 4 tokens  78.747       78.746       63.471       63.470
fo4_ps               66.318       66.318       104.491      104.491
s_pulse_ps           233.092      233.092      383.785      383.779
a_pulse_ps           187.730      187.730      312.576      312.568
wall time            263 s        34 s         251 s        49 s
==================== ============ ============ ============ ============

Every figure of the split runs lies within 0.03 ps or 0.001 fJ of the whole
deck's. The one-token ring repeats its period to 0.1 ps from the first lap,
so three counted periods give its latency as well as twenty did.

4.4.3 Comparisons
~~~~~~~~~~~~~~~~~

Each figure kind of the ring bench was compared once with a second reading
of the split runs of section 4.4.1, as listed below.

============ ============================================ =============== ===============
figure       second reading                               tt              ss
============ ============================================ =============== ===============
cycle_ps     channel 0 of the three-token ring printed    647.5 against   not compared
             by ``tclsh bench/waveform.tcl channels       647.8
             three 10``, 20 transactions counted from
             the rows (values 0 1 0 repeating)
latency_ps   channel 0 of the one-token ring of value 0   186.3 against   305.9 against
             printed by ``tclsh bench/waveform.tcl        186.3           305.9
             channels one0 10``, three periods counted
             from the rows
energy_fj    ngspice's integral of the ring's supply      80.81 against   not compared
             current (``meas tran ... integ``) over the   80.80
             same window, in a copy of the one-token
             run, less leakage, over 3 transactions and
             9 stages
fo4_ps       a separate deck of six sg13g2_inv_1 in a     66.19 against   104.35 against
             chain, each driving four, on the inverter    66.32           104.49
             netlist of the run, mean of the rise and
             fall delays of the third at half VDD
s_pulse_ps   S0 of stage 4 printed by ``wrdata`` in a     233.1 against   383.8 against
             copy of the one-token run, crossings of      233.1           383.8
             half VDD read from the samples
a_pulse_ps   A of the same stage, read the same way       187.8 against   312.6 against
                                                          187.7           312.6
============ ============================================ =============== ===============

The printed rows have a step of 10 ps, so the counted cycle and latency are
good to about 1 ps. The text of channel 0 of the three-token ring shows a
transaction of value 1 every third transaction, so the period of rail 1
alone would read about 1940 ps. In the printed samples each of the three
passes of the token gives the same S0 and A pulse within 1 ps.

4.5 Protocol rows of st_sstfb_1
-------------------------------

The single-track protocol of st_sstfb_1 is judged by bench/protocol_sstfb.sp,
which signoff runs as the bench protocol_sstfb on the extracted netlist at tt
and ss and at two channel loads. The stage under test sits between two
further stages in a ring of three. The channel from the last stage back to
the first is crossed (R0 to L1, R1 to L0), so the one token changes value on
every lap and the stage under test passes 0 and 1 in turn. The deck holds
two further copies of the ring, one that starts full and is reset and one
whose rails each couple to an aggressor of their own, as well as single
devices for the threshold voltages and the rail conductance tables. At the
greatest load it also holds nine more copies of the main ring, each with a
free-running aggressor of its own whose first edge comes 0.19 ns after the
one before, so the ten first edges from 0.50 ns to 2.21 ns cover the
aggressor's 1.9 ns period. Every row taken on the main ring is then the
least over the ten rings.
bench/protocol.tcl and bench/floats.tcl read the log and the waveform files
and print the figures.

The two channel loads are listed below. Both channels of the stage under test
carry the load of the run, and the ss corner's leakage is part of every run,
as the models give it.

======== ========================== ================= ===========================
load     wire                       series resistance coupling to aggressor
======== ========================== ================= ===========================
least    none, the neighbour's pin  none              none
greatest 20 fF, half at each end    100 ohm           5 fF of the 20 fF, full
                                                      swing, 100 ps edge (10% to
                                                      90%)
======== ========================== ================= ===========================

4.5.1 Rows
~~~~~~~~~~

A driver is on while its gate is past one threshold voltage of the kit's
models at the corner, VDD - abs(Vtp) for the sender's pull-up and Vtn for the
receiver's pull-down. The bench prints both from a DC sweep of one device of
each driver's size at abs(Vds) = VDD, taken at 100 nA times W/L. A quiet rail
must come within 5% of VDD of its supply, which is called the band below. A
disturbed held rail must keep the noise margin, which is 20% of VDD past the
switching point of the gate that receives it (INV_HI for a high rail, INV_LO
for a low rail).

The rows are defined below, each beside the title of the reference's
constraint that it follows ("Theory, Implementations and Applications of
Single-Track Designs", chapter 3, known from its titles). The limit of each
row is given in signoff/stlib.toml under the row's name.

======================= ============================================= ===========================================
row                     passes when                                   follows the title
======================= ============================================= ===========================================
sstfb_swing             every rail reaches the band of VDD and of     rail-2-rail swing constraint
                        VSS in every transaction, and keeps the noise
                        margin once there until the other side's
                        driver turns on
sstfb_hold              a rail stays asserted, with the noise margin, hold time of the channel
                        from its driver's release until the receiver
                        has captured it
sstfb_pw_active         the driver's pulse lasts until the far end of process hold time and pulse width active
                        the loaded rail has finished its swing
sstfb_pw_active_noise   the far holder keeps the noise margin when    process hold time and pulse width active
                        the aggressor fires at the pulse's end
sstfb_pw_inactive       the driver stays off until the other side's   setup time and pulse width inactive
                        driver has finished
sstfb_pw_inactive_noise the rail keeps the noise margin meanwhile     setup time and pulse width inactive
sstfb_never_floats      each rail's conductance to its supplies stays static single-track protocol
                        above a least value at every time step
sstfb_no_fight          the sender's pull-up is off before the        single-track handshake constraint
                        receiver's pull-down turns on, and the
                        pull-down is off before the sender's next
                        pull-up turns on
sstfb_reset             with every rail full and S and A active, RN   reset of the static single-track protocol
                        is low for 2 ns, and for 20 ns after its
                        release every rail stays empty (in the band
                        when quiet, with the noise margin when
                        disturbed), S and A stay idle within the band
                        and no transaction follows
======================= ============================================= ===========================================

The hold and pulse-width rows take the transactions that the no-fight row
counts, each a pulse of one rail's pull-up and the receiver's pull-down that
captures it, six on each channel. A swing has finished at the far end when
the rail passes 90% of VDD at the receiver's end after a pull-up, or 10% of
VDD at the sender's end after a pull-down. The intervals of each row are
listed below. An interval that ends before it starts is judged at its end
alone, and the next pull-up of a rail is that rail's own, or the end of the
run when the run holds none.

======================= ================================= ===================================
row                     interval                          judged
======================= ================================= ===================================
sstfb_hold              pull-up off to pull-down on       receiver's end, high
sstfb_pw_active         far end finished to pulse end     time of at least zero
sstfb_pw_active_noise   pull-up off to pull-down on, and  far end, high after a pull-up and
                        pull-down off to the rail's next  low after a pull-down
                        pull-up on
sstfb_pw_inactive       far end finished to pull-down on, time of at least zero
                        and to the rail's next pull-up on
sstfb_pw_inactive_noise the same intervals                both ends, high and low as above
======================= ================================= ===================================

The noise of pulse width active is judged on the copy with one aggressor a
rail. B-sources in the bench start each aggressor edge at a pulse end of that
rail's drivers, falling when a pull-up ends and rising when a pull-down ends,
and bench/protocol.tcl fails the run when an edge of a counted transaction
starts more than 10 ps from its pulse end. The other rows use the
free-running aggressors, whose period is unrelated to the ring's. The reset
row is judged on its one copy, whose aggressor starts at 0.50 ns, since its
rails are held through ten aggressor periods after the release.

Never floats sums, at every time step from the first pull-up that turns on
after the initial conditions, the conductance of every path from a rail to
VDD or VSS at both of its ends: the pull-up, the pull-down, the hold-low and
hold-high stacks and the reset devices. Each device's conductance comes from
tables of a device 1 um wide of its type and length at the corner, swept by
the gate at abs(Vds) = 10 mV and scaled by the width in
cells/st_sstfb_1/sizes.tcl. A stack is the series sum of its devices, each
taken with its source at the supply, and the 100 ohm of the wire is left
out. The least value of sstfb_never_floats is the conductance that brings a
held rail back from the bump of one aggressor edge into the band in one
cycle at the limit of the ring's row sstfb_cycle,
g = C ln(bump / 0.05 VDD) / T, where C is the rail's capacitance at the
greatest load and the bump is that of the capacitive divider (section
4.5.4). The stretch row sstfb_floats_leakage prints the other term of the
least value, the off leakage at abs(Vds) = VDD of the devices that oppose a
held rail, over the band.

4.5.2 Figures
~~~~~~~~~~~~~

The figures are listed below. Each column is one run at commit 3f26a28,
``signoff sim signoff/stlib.toml protocol_sstfb --corner CORNER --at
load=LOAD``, on the netlist that signoff extracts from the layout of the
sizes in section 3.4. Margins are fractions of VDD. At the greatest load a
figure of the ring is the least over the ten rings, and the row below it
gives the first edge of the aggressor of the ring that set it. sstfb_vtn,
sstfb_vtp and sstfb_floats_leakage are stretch rows, and the figures marked
none have no row.

================== ======================= ========== ========== ========== ==========
figure             row                     tt, least  tt,        ss, least  ss,
                                                      greatest              greatest
================== ======================= ========== ========== ========== ==========
reset_margin       sstfb_reset             0.0167     0.0166     0.0172     0.0171
fight_ps           sstfb_no_fight          24.3       3.5        49.6       12.3
first edge         none                               1.64 ns               0.88 ns
swing_margin       sstfb_swing             0.0649     -0.0606    0.0663     -0.0504
first edge         none                               1.07 ns               0.69 ns
hold_margin        sstfb_hold              0.289      0.119      0.279      0.092
pw_active_ps       sstfb_pw_active         82.6       -1594.7    144.1      -2520.4
pw_active_up_ps    none                    92.1       -1594.7    152.1      -2520.4
pw_active_down_ps  none                    82.6       -366.7     144.1      -571.2
first edge         none                               1.64 ns               0.69 ns
pw_active_noise    sstfb_pw_active_noise   0.240      0.059      0.228      0.013
aligned_skew_ps    none                    4.9        5.0        4.5        4.2
pw_inactive_ps     sstfb_pw_inactive       117.9      -1552.9    203.8      -2474.7
first edge         none                               1.07 ns               0.69 ns
pw_inactive_noise  sstfb_pw_inactive_noise 0.158      0.114      0.148      0.043
floats_us          sstfb_never_floats      52.9       52.8       35.0       34.9
floats_leakage_us  sstfb_floats_leakage    0.0022     0.0022     0.0296     0.0296
vtn_v              sstfb_vtn               0.380      0.380      0.367      0.367
vtp_v              sstfb_vtp               0.383      0.383      0.377      0.377
inv_lo_v           none                    0.550      0.550      0.483      0.483
inv_hi_v           none                    0.607      0.607      0.560      0.560
================== ======================= ========== ========== ========== ==========

Every row holds at both corners at the least load. At the greatest load
sstfb_swing, sstfb_pw_active and sstfb_pw_inactive fail at both corners, and
they stand on signoff/pending with these figures. The other rows hold there.

Swing and pulse width inactive fail when an aggressor edge falls against
the rising rail in the last 100 to 200 ps of the sender's pull-up pulse. The
pulse is ended by the rail itself (S, R, B), so it ends before the driver
has restored the bump that the edge takes back (section 4.5.4). The
hold-high alone then lifts the rail, with a time constant of about 450 ps
at tt and 660 ps at ss (its conductance in section 4.5.3 on the 29.7 fF
rail), while the receiver's pull-down turns on 10 to 165 ps after the
pull-up turns off (ring of the first edge at 1.07 ns, tt). At tt, with the first edge at 1.07 ns, R1 peaks at
1.067 V (0.89 of VDD) before it is taken. The receiver's end then passes
90% of VDD only in a later transaction, which sets pw_inactive_ps and the
pull-up part of pw_active_ps at these phases. The tokens still pass in
order at every phase. At tt a rail whose pulse meets no such edge peaks at
0.96 to 0.98 of VDD.

The receiver's pull-down part of sstfb_pw_active fails at every phase, on
channel R alone. That pulse lasts while A is above Vtn and is ended by the
receiver's own output (S, R, B, S, A), not by the rail that it discharges.
The receiver of channel R drives the unloaded channel back to the first
stage, so its pulse is short, and it ends with the sender's end of the rail
at 0.19 to 0.30 V. The sender's hold-low finishes the swing later. The
receiver of channel L drives a loaded channel, and its longer pulse
finishes the rail. The reference names the same limit of the template, a
fixed pulse width of three transitions that bounds the load on the output
channel ("Theory, Implementations and Applications of Single-Track
Designs", section 1.2). A pulse timed by the input rail is not built.

At the least load, fight_ps and pw_inactive_ps come from the first counted
transaction on channel R, which follows the initial conditions. The later
transactions give at least 49.1 ps and 141.2 ps at tt. The figure
pw_inactive_noise at the least load reads the start of its low interval,
where the sender's end has just finished its swing by definition, so it
measures no noise there.

The sizes of section 3.4 serve these rows as follows. Both hand-overs of a
rail are races of equal transition count, so the sizes skew them. A strong
NOR pull-down (wn_rcd) and precharge (wp_pre) end the sender's pull-up
early, a wide NAND pull-down (wn_scd) ends A early, and a narrow NOR pull-up
(wp_rcd) re-arms the sender late. The drivers (wp_drive, wn_drive) finish a
loaded rail within these shorter pulses, except where the cases above fail. The hold-high (wp_hold) carries a
rail through the hand-over, where A rising towards its threshold weakens
XP13 and XP14, and the least rail conductance falls there (4.43 ns at ss and
the least load, 6 ps before A passes Vtn). The hold-low (wn_hold) keeps the
low rail's noise margin at the greatest load.

In the reset copy, S1 of the stage under test sets reset_margin. It dips to
96.7% of VDD 115 ps (tt) and 205 ps (ss) after RN's release, because RST
falls while S1 is held by its keeper alone, which is why S1 is routed away
from RST (section 3.4). With the RST to S0 and S1 capacitances of the
extracted netlist (0.32 and 0.51 fF) moved to ground in a copy of the run at
tt and the least load, S1 stays above 1.1999 V. A undershoots by 27 mV at
tt.

4.5.3 Comparisons
~~~~~~~~~~~~~~~~~

The figures below were each worked out once apart from the reader, from the
printed rows of the run's waveform files (waves, aligned, thresholds,
tables) at the worst instant or by a second simulation. Each comparison
names the corner and load of its run, and a crossing time is interpolated
between the two printed samples on either side of it. The runs are those of
commit e6f421f, which held the main ring alone, so a figure at the
greatest load is that of the ring whose aggressor starts at 0.50 ns. The
row marked 3f26a28 is worked out on the ring that the run of section 4.5.2
names for its least. A noise margin is the printed voltage less the limit
of the noise margin, over VDD, with the switching points of the same run.
The comparisons are listed below.

================== ============ ============ ============ ========== ================================================
figure             run          bench        worked out   difference worked out from
================== ============ ============ ============ ========== ================================================
vtn_v              tt, least    0.379997 V   0.379997 V   0          thresholds rows at 0.379 and 0.380 V, where
                                                                     idn passes 0.731 uA
vtp_v              tt, least    0.383155 V   0.383155 V   0          thresholds rows at 0.816 and 0.817 V, where
                                                                     idp passes 0.808 uA, taken from VDD
inv_lo_v, inv_hi_v tt, least    0.550100 V,  0.550100 V,  0          thresholds rows where M0 and K0 of the probe
                                0.607400 V   0.607400 V              stage cross the swept input
reset_margin       tt, least    0.016723     0.016723     0          least S1 of the reset copy, 1.160068 V at
                                                                     2.165 ns
fight_ps           tt, least    24.35 ps     24.35 ps     0          channel R, S1 of the stage under test off at
                                                                     338.36 ps, A of the stage after on at
                                                                     362.71 ps
pw_active_ps       tt, least    82.59 ps     82.59 ps     0          RS1 through 10% of VDD at 3054.38 ps, A of
                                                                     the stage after off at 3136.98 ps
pw_active_up_ps    tt, least    92.06 ps     92.06 ps     0          RR1 through 90% of VDD at 1512.70 ps, S1 of
                                                                     the stage under test off at 1604.77 ps
swing_margin       tt, greatest 0.0067106    0.0067106    0          highest LS1 of the high phase from 3.398 to
                                                                     3.770 ns, 1.148053 V at 3.657 ns
swing_margin       tt, greatest -0.0606212   -0.0606212   0          lowest peak of a high phase over every rail
                   3f26a28                                           of the ring of the first edge at 1.07 ns,
                                                                     RR1 from 1.962 to 2.310 ns, 1.067255 V at
                                                                     2.210 ns
hold_margin        ss, greatest 0.126447     0.126447     0          LR0 at the capture of 7.2540 ns, 0.912546 V,
                                                                     during an aggressor fall
pw_inactive_ps     tt, greatest 78.65 ps     78.65 ps     0          RR1 through 90% of VDD at 477.02 ps, A of the
                                                                     stage after on at 555.67 ps
pw_active_noise    ss, greatest 0.011790     0.011790     0          highest PRS1 after the pull-down's end at
                                                                     1.2434 ns, 0.254674 V at 1.3658 ns
pw_inactive_noise  ss, greatest 0.054453     0.054453     0          highest RR1 at the top of an aggressor rise,
                                                                     0.208598 V at 4.425 ns
floats_leakage_us  ss           0.0296064 uS 0.0296064 uS 0          the tables' rows at gate 0 V and at VDD,
                                                                     scaled by the widths
floats_leakage_us  ss           0.0296 uS    0.0244 uS    -18%       second simulation of the off devices at their
                                                                     own widths, abs(Vds) = VDD
floats_leakage_us  tt           0.0022 uS    0.0019 uS    -11%       the same second simulation at tt
hold-low, at rest  tt, ss       237.9 uS,    231.9 uS,    +2.6%,     tables against an AC analysis at 1 MHz of one
                                140.6 uS     136.3 uS     +3.1%      extracted stage, R0 held low
hold-high, at rest tt, ss       60.9 uS,     66.1 uS,     -7.8%,     tables against the same AC analysis, L0 held
                                41.9 uS      44.8 uS      -6.5%      high with A low
================== ============ ============ ============ ========== ================================================

The tables scale devices 1 um wide, which overstates the leakage of the
narrower devices (by 35% for the 0.30 um reset devices at ss) and so errs
high in the leakage term. A second simulation of the extracted devices of
one rail in their held states, with their junctions, gives 0.0219 uS at ss.
The second simulations are decks of the kit's devices or of the extracted
cells of commit e6f421f, run in ngspice at the corner's models, supply and
temperature.

4.5.4 Coupled bump
~~~~~~~~~~~~~~~~~~

The coupled bump of a quiet rail held low is the capacitive divider, reduced
by the rail's holder. It was simulated on one extracted sender and one
extracted receiver at rest, joined by the greatest load, with the aggressor's
100 ps edge. With the hold-low holder of R0 (XN10) taken out, the rail has
no path to a supply, and it starts that run at 0 V. The pins were measured
by an AC analysis at 1 GHz of one extracted stage at rest, with and without
its extracted wiring capacitors. The netlist is that of the runs of commit
e6f421f in section 4.5.3, and the last row is read from the rails of those
runs' reset copy at the greatest load. The figures of both corners are
listed below.

======================================== =============== ===============
quantity                                 tt              ss
======================================== =============== ===============
wire, to ground and to the aggressor     15 + 5 fF       15 + 5 fF
sender pin R0, wiring + devices          1.78 + 3.72 fF  1.81 + 3.75 fF
receiver pin L0, wiring + devices        1.61 + 2.56 fF  1.61 + 2.61 fF
total capacitance C                      29.67 fF        29.78 fF
divider, 5 fF / C times VDD              0.202 V         0.181 V
bump with XN10 taken out, simulated      0.204 V         0.184 V
divider of that netlist                  0.203 V         0.183 V
hold-low conductance at 0 V, AC          231.9 uS        136.3 uS
time constant C / g                      128 ps          218 ps
first-order estimate                     0.129 V         0.138 V
bump with the holder, simulated          0.134 V         0.143 V
bump in the bench's reset copy           0.135 V         0.144 V
======================================== =============== ===============

With this C and the divider's bump, the least value of sstfb_never_floats
comes to 31.35 uS at tt and 31.37 uS at ss, and the row takes 31.4 uS. Every
floats_us of section 4.5.2 lies above it.

4.6 Ring bench of st_gasp_1
---------------------------

The ring bench of st_gasp_1 runs rings of nine stages on the netlist that
``signoff extract`` writes. Stage j takes wire j-1 as L and drives wire j as
R, RN is held high, and the tokens are placed by ``.ic`` on the wires, where
a low wire holds a token. Each G drives a lumped load of 24.3 fF, equal to
the enable pins of a column of eight sg13g2_dlhq_1 and their Metal2 wire,
whose make-up is stated in bench/ring_decks.tcl. GasP tokens carry no
value, so each run holds one ring. Each token count is a run of its own, and
the four decks, written by bench/ring_decks.tcl, are listed below.

================ ====== ============ ======= ========
bench            tokens wires        warm-up counted
================ ====== ============ ======= ========
ring_gasp_one    1      0            2       3
ring_gasp_two    2      0 4          4       20
ring_gasp_three  3      0 3 6        4       20
ring_gasp_four   4      0 2 4 6      4       20
================ ====== ============ ======= ========

A transaction is a fall of wire 0 through half the supply as a token
arrives. A run stops once its ring has counted its warm-up and its counted
transactions and both reference rings have counted 12 periods, or, when the
ring has stopped, after six periods of the FO4 ring for each transaction.
Every run holds an idle stage for the leakage and the FO4 ring of section
4.4, and a ring of three sg13g2_inv_1 that each drive only the next. The log
of every run names one wire a channel, so bench/ring.tcl asks for no token
values, and it prints the figures defined below. A ring that completes
fewer transactions gives a verdict of 0, and the figures that rest on it are
left out.

============ ===============================================================
figure       definition
============ ===============================================================
cycle_ps     mean interval between transactions on wire 0
latency_ps   one-token ring period over nine
energy_fj    charge from VDD times VDD over the counted transactions and
             nine stages, less leakage, G loads included
fo4_ps       FO4 delay of sg13g2_inv_1 in the same run
ring3_ps     period of the three-inverter ring in the same run
verdict      1 when the ring completed its transactions
a_pulse_ps   width of the low pulse on A of stage 4 in the second pass of
             the token, one-token run, also printed in FO4 (a_pulse_fo4)
g_pulse_ps   width of the high pulse on G of the same stage and pass, also
             printed in FO4 (g_pulse_fo4)
============ ===============================================================

The rows of signoff/stlib.toml bind the figures of each run as listed below.
Four tokens give the least cycle at both corners, so the row gasp_cycle
binds the four-token cycle, which is then the least over one to four
tokens. The bench ring_gasp_four also stands in for the logic check of
st_gasp_1, because each wire pin is driven by both neighbours in turn.

============================ ==================== ==========================
figure                       ring_gasp_one        two, three and four
============================ ==================== ==========================
cycle_ps                     gasp_cycle_one       gasp_cycle (four),
                             (stretch)            gasp_cycle_two and
                                                  gasp_cycle_three (stretch)
latency_ps                   gasp_latency         not printed
energy_fj                    gasp_energy_one      gasp_energy_two,
                                                  gasp_energy_three,
                                                  gasp_energy_four
fo4_ps                       gasp_fo4             printed, no row
ring3_ps                     gasp_ring3 (stretch) printed, no row
verdict                      gasp_verdict_one     gasp_verdict_two,
                                                  gasp_verdict_three,
                                                  gasp_verdict_four
a_pulse_ps, g_pulse_ps       stretch rows         not printed
============================ ==================== ==========================

4.6.1 Figures
~~~~~~~~~~~~~

The figures below come from ``signoff sim signoff/stlib.toml ring_gasp_WORD``
at both corners for each of the four benches, with ``--schematic`` on the
filled schematic, run with signoff 1.6c on the sources of commit c3d2d41, in
which the keepers are 0.30 um wide. The extracted figures equal those of
``bash .ci/run`` at commit 17159c1, whose sources differ only in
signoff/pending, and in which every GasP row passed. Each bench took 7 s to
17 s of wall time for both corners on four cores.

==================== ============ ============ ============ ============
figure               schematic tt schematic ss extracted tt extracted ss
==================== ============ ============ ============ ============
cycle_ps, 1 token    1370.2       2167.9       1675.9       2698.9
cycle_ps, 2 tokens   685.9        1085.0       838.5        1350.2
cycle_ps, 3 tokens   459.9        727.1        559.9        901.0
cycle_ps, 4 tokens   379.9        600.4        455.3        735.3
latency_ps           152.2        240.9        186.2        299.9
energy_fj, 1 token   137.06       108.76       147.05       119.44
energy_fj, 2 tokens  137.08       108.77       147.09       119.46
energy_fj, 3 tokens  136.31       108.20       147.12       119.53
energy_fj, 4 tokens  121.03       95.66        134.83       108.69
fo4_ps               78.3         121.4        66.3         104.5
ring3_ps             154.9        244.1        140.5        224.9
verdict, each run    1            1            1            1
a_pulse_ps           241.9        383.6        277.6        454.2
g_pulse_ps           255.9        408.6        294.4        487.2
==================== ============ ============ ============ ============

Four tokens give the least cycle on both netlists and at both corners, and
the cycle falls as tokens are added up to four. The extracted cycle at four
tokens is 20% longer than the schematic's at tt and 22% at ss, with 11.81 fF
of extracted wiring in the cell (section 3.5). The four-token run draws 8%
(tt) to 9% (ss) less energy per transaction and stage than the other counts
on the extracted netlist. The mean swing of each node of stage 4 that
switches rail to rail (the wires, LB, A, AB, GB, G, RB and RBB) differs by
at most 3% between the one-token and four-token runs at tt, and the rest of
the difference was not traced. Note that a wire rises past VDD after its
restore, because A's rise at the end of the pulse couples into it through
XP8 while only the keeper XP11 holds it. Wire 3 of the extracted runs
reaches 1.254 V at one token and 1.278 V at four at tt, and 1.128 V and
1.151 V at ss (printed by ``wrdata`` in copies of the runs at c3d2d41).

The reference ("Theory, Implementations and Applications of Single-Track
Designs", section 2.3.1) counts four transitions for GasP to forward data
and two to reset, so its cycle is six, and its self-resetting NAND restores
itself after three. The extracted figures are set beside these counts below,
in FO4 of the same run. The reset is taken as the four-token cycle less the
forward latency. Each is a measured figure and no limit.

==================== =================== ============ ============
figure               reference           tt, FO4      ss, FO4
==================== =================== ============ ============
cycle, 4 tokens      6 transitions       6.87         7.04
forward latency      4 transitions       2.81         2.87
reset                2 transitions       4.06         4.17
pulse width on A     3 transitions       4.19         4.35
pulse width on G     none                4.44         4.66
==================== =================== ============ ============

A GasP stage is designed to run at about the speed of a ring of three
inverters, whose period is also six transitions. The three-inverter ring of
each extracted run is set beside the four-token cycle below.

==================== ============ ============
figure               tt           ss
==================== ============ ============
ring3_ps             140.5        224.9
ring3 in FO4         2.12         2.15
cycle_ps, 4 tokens   455.3        735.3
cycle over ring3     3.24         3.27
==================== ============ ============

The stage runs at about a third of the speed of the three-inverter ring. In
this circuit a wire restored high by the stage on its right passes RB, RBB,
A and AB of the stage on its left before that stage drives it low again, and
a wire driven low passes LB and A of the stage on its right before that
stage restores it, so each wire takes eight transitions a cycle where the
reference takes six. Those transitions also carry heavier loads than an
inverter at fanout one: the NAND pulls A down through three NMOS in series,
AB drives XN8 and the G buffer, and each wire carries the devices and wiring
of two stages.

4.6.2 Comparisons
~~~~~~~~~~~~~~~~~

Two figures of the extracted runs of section 4.6.1 were compared once with a
second reading, as listed below.

============ ============================================ =============== ===============
figure       second reading                               tt              ss
============ ============================================ =============== ===============
ring3_ps     2.4 FO4 of the same run: an inverter's delay 159.2 against   250.8 against
             taken as proportional to 1 + fanout, so one  140.5           224.9
             at fanout one is 2/5 of an FO4, and a period
             of three stages is six such delays
cycle_ps     wire 0 of the four-token ring printed by     455.5 against   735.5 against
             ``tclsh bench/waveform.tcl wires four 10``   455.3           735.3
             in the run folder, falls 4 to 24 counted
             from the rows (20 transactions)
============ ============================================ =============== ===============

The measured ring3_ps lies 12% under the reckoning at tt and 10% under it at
ss, so a factor of 2 either way would read about 0.45 or 1.8 of it. The
printed rows have a step of 10 ps, so the counted cycle is good to about
1 ps.

4.7 Reset row of st_gasp_1
--------------------------

The reset of st_gasp_1 is judged by bench/protocol_gasp.sp, which signoff
runs as the bench protocol_gasp at tt and ss and at the two channel loads of
section 4.5. The deck holds a ring of three st_gasp_1, in which the stage
under test sits between two neighbours. Its L wire runs from RLS at the left
stage's R pin to RLR at its own L pin, and its R wire from RRS at its R pin
to RRR at the right stage's L pin. These two wires carry the load of the run
and its free-running aggressor, and the wire XR from the right stage back to
the left one abuts the pins. Each G drives the lumped load of the ring bench,
the enables of eight sg13g2_dlhq_1 and their wire. A probe stage with L and
R on one swept source gives the switching points of the LB and RB
inverters, which receive the wires. bench/protocol_gasp.tcl reads the log
and the waveform file and prints the figures.

Every wire starts full (low) and every A active (low), both set by
``.ic``. RN is low for 2 ns and reaches VDD at 2.05 ns, the release, and the
row is judged over the 20 ns that follow. While RN is low, XP6 lifts A, so
both drivers (XP8, XN8) turn off, and the reset devices XP12 and XP13 of the
two stages on a wire pull it high against the keeper XN11 of the stage that
drove it. XN11 turns off once the wire passes the switching point of RB.

A node lies in the band of a rail when it is within 5% of VDD of that rail,
on either side, so a wire pushed more than 5% above VDD is out of the band.
The parts of the row are listed below. A margin is a fraction of VDD, and
reset_margin is the least of the four margins.

================== ========================================= ==============
figure             passes when                               judged at
================== ========================================= ==============
reset_wires        every wire lies in the band of VDD        quiet samples
reset_noise        every wire stays 20% of VDD above the     every sample
                   switching point of the inverter that
                   receives it
reset_nand         every A stays above 95% of VDD            every sample
reset_enable       every G lies in the band of VSS           every sample
reset_transactions no A falls through half of VDD            the window
================== ========================================= ==============

A quiet sample is the last sample before an aggressor edge starts. RLR,
RRR and the L pin of XR are received by LB, and RLS, RRS and the R pin of XR
by RB, so XR is judged against the higher of the two switching points. A
transaction is a firing of the NAND of any of the three stages, counted as
an interval of A below half of VDD that overlaps the window. The row gasp_reset binds reset_margin and
gasp_reset_transactions binds reset_transactions, each with its limit in
signoff/stlib.toml. The switching points are printed by the stretch rows
gasp_lb_switch and gasp_rb_switch.

4.7.1 Figures
~~~~~~~~~~~~~

The figures are listed below. They come from one run of ``signoff sim
signoff/stlib.toml protocol_gasp`` at both corners and loads, on the netlist
that signoff extracts from the layout of section 3.5 with the keepers at
0.30 um, on the sources of commit c3d2d41 (signoff 1.6c, four cores, 5 s of
wall time). The figures of the rows equal those of ``bash .ci/run`` at
commit 17159c1. Margins are fractions of VDD, and the figures marked none
have no row of their own.

================== ======================= ========== ========== ========== ==========
figure             row                     tt, least  tt,        ss, least  ss,
                                                      greatest              greatest
================== ======================= ========== ========== ========== ==========
reset_margin       gasp_reset              0.0488     0.0263     0.0463     0.0069
reset_wires        none                    0.0488     0.0263     0.0463     0.0069
reset_noise        none                    0.282      0.134      0.278      0.136
reset_nand         none                    0.0499     0.0434     0.0499     0.0402
reset_enable       none                    0.0500     0.0500     0.0500     0.0500
reset_transactions gasp_reset_transactions 0          0          0          0
lb_switch_v        gasp_lb_switch          0.622      0.622      0.564      0.564
rb_switch_v        gasp_rb_switch          0.558      0.558      0.503      0.503
================== ======================= ========== ========== ========== ==========

Every wire first reaches 95% of VDD within 0.82 ns of the start. After the
release no transaction follows, every A and G stays idle, and every wire
keeps its noise margin. At the least load the release itself sets
reset_wires. RN rises through the gates of XP12 and XP13 and lifts every
wire above VDD (to 1.2384 V at tt and 1.1195 V at ss), and the keeper has
brought it back to 1.2014 V (tt) and 1.0840 V (ss) by the first quiet sample
at 2.4 ns.

At the greatest load the aggressor sets reset_wires. After the release an
empty wire is held only by the keeper XP11 of the stage whose L pin it
reaches (0.30/0.40 um), because XP8 and the reset devices are off. Each
aggressor edge moves the loaded wire by about 0.2 V, and the keeper brings
it back into the band within the 0.95 ns to the next edge. In the printed
rows of the last cycle, the wire's distance from VDD decays with a time
constant of 0.41 ns (above VDD) and 0.45 ns (below) at tt, and 0.61 ns and
0.69 ns at ss. From 8.1 ns on, the quiet samples repeat at 1.1715 V before
each rise of the aggressor and 1.2228 V before each fall at tt, and at
1.0338 V and 1.1166 V at ss. The least margin at tt is that of the low
samples, 2.4% below VDD. At ss it is at 3.35 ns, where the release and the
aggressor's first rise have left the wire 4.3% above VDD. With the first
keepers of 0.15/0.40 um the row failed at the greatest load at both corners
(runs at commit 0d03fd0), because the keeper did not bring the wire back
into the band between two aggressor edges.

The row fails when the reset devices lose to the keeper of a full wire. In
copies of the four runs, with XP12 and XP13 of the extracted netlist
narrowed to 0.15 um and lengthened to 0.50 um, every wire stayed full (below
0.18 V) at both corners and loads, and reset_margin was -0.950 to -0.953.
At 0.15/0.30 um the wires also stayed full everywhere, with the same
margins.

4.7.2 Comparison
~~~~~~~~~~~~~~~~

reset_margin of the two runs at the greatest load was worked out once apart
from the reader, from the printed rows of their waveform files. The least
quiet sample is that of RRS at 3.35 ns at ss, the last row before the
first fall of the aggressor after the release, and that of RLS at 11.90 ns
at tt, the last row before a rise. RLS has the same value to seven digits
at every second quiet sample from 8.10 ns. The margin is the band less the
wire's distance from VDD. The comparison is given below.

============ ============ ========== ========== ========== ==============================
figure       run          bench      worked out difference worked out from
============ ============ ========== ========== ========== ==============================
reset_margin ss, greatest 0.00694657 0.00694657 0          RRS at 3.35 ns, 1.1264977 V,
                                                           0.05 - 0.0464977 / 1.08
reset_margin tt, greatest 0.0262584  0.0262584  0          RLS at 11.90 ns, 1.1715101 V,
                                                           0.05 - 0.0284899 / 1.2
============ ============ ========== ========== ========== ==============================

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

The block also holds two lanes without ports of their own, so that the
single-track cells are placed and routed with the rest. Each is a ring of
nine stages whose RN is the block's rst_n, and neither ring is given a
token, so reset empties it and it stays idle. In the GasP lane, the G of
each st_gasp_1 enables a column of eight sg13g2_dlhq_1 latches, and each
column latches the Q outputs of the column before it. Every latch input is
therefore driven, and the lane's data goes round the ring as its tokens
would. The lanes and the state that the gate-level test expects after reset
are listed below.

============ ===================================== ==========================
lane         cells and nets                        after reset
============ ===================================== ==========================
single-track nine st_sstfb_1, rails ring_0[8:0]    every rail low
             and ring_1[8:0]
GasP         nine st_gasp_1, wires gasp_wire[8:0], every wire high (empty),
             enables gasp_enable[8:0], 72          every G low, and no edge
             sg13g2_dlhq_1 on gasp_data_0 to       in the lane for the rest
             gasp_data_8                           of the run
============ ===================================== ==========================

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
Metal4 and Metal5 ring for the supplies. Taps are placed 26 um apart in a
row and staggered between rows, so a well has a tie every 13 um, well
within the kit's 20 um latch-up distance, and the 24 um of st_sstfb_1 fit
between two taps. The detailed router runs with seed 1 on two threads, and
two runs give the same DEF and SDF. The figures below come from ``make
block`` and ``make routecheck`` in the CI run of section 6 (``bash
.ci/run`` at commit 4bae50f, pinned to two cores), printed by the flow, by
the detailed router's wire-length table in flow.log and by the route check.

========================== ==============================================
figure                     value
========================== ==============================================
instances                  671: 147 logic (among them 9 st_sstfb_1, 9
                           st_gasp_1 and the GasP lane's 72 latches), 94
                           st_tap_1, 430 fill and decap
core                       92.64 x 94.50 um (8754.5 um2)
die                        108.00 x 109.62 um (11839.0 um2)
utilisation                0.574 (logic and taps over the core)
wire length                4185 um: 1893 on Metal2, 1970 on Metal3, 322
                           on Metal4
detailed-route violations  0
pins without access point  none of 456 signal pins (block/routecheck.tcl)
run time                   9.8 s for the flow and the GDS merge
========================== ==============================================

The flow writes an SDF of the block at tt from the kit's typical Liberty
and the library's, with wire parasitics estimated from the global routes.
st_sstfb_1 and st_gasp_1 have no Liberty yet, and Icarus refuses SDF
interconnect delays on the ports of st_sstfb_1, so the 18 instances of the
two lanes are taken out of the timing network before the SDF is written,
and the SDF covers the rest of the block.

5.3 Gate-level test and throughput
----------------------------------

block/fifo_bd/gatelevel.tcl simulates the routed netlist in Icarus with the
library's Verilog and the kit's own sg13g2_stdcell.v and sg13g2_udp.v, and
annotates the SDF that the flow writes at tt. The testbench resets the
block, sends 64 bytes from seed 3911 with random sender and receiver delays
(slow receiver in one quarter, slow sender in another), and then 32 bytes
with an environment that answers at once, and checks every byte in order.
Before the stream starts, it checks both lanes against the state after reset
given in section 5.1, once with rst_n low and once 10 ns after its release,
and any later edge on a wire or a G of the GasP lane is counted as an error.
Icarus annotates the kit cells and the wires from the SDF but skips every
COND entry, so the C-elements keep the delays of their specify blocks (tt,
96.6 ps input slew, 23.4 fF). Icarus also runs no timing check, so the
latches' set-up and hold are not judged by this test.

The run of ``make gatelevel`` in the same CI run passed 64 bytes in order
with both lanes empty after reset, and the cycle at full rate was 2.170 ns,
461 million bytes a second. The input stage limits the cycle. Its loop runs
from rin rising through the two delay gates, st_ac2_1, the AND gate, st_c2_1
and the buffer to ain, and then from rin falling through st_ac2_1, the AND
gate, st_c2_1 and the buffer. The delays of that loop were summed from the
same run, the kit cells' and wires' from routed.sdf as OpenSTA's
``report_edges -digits 4`` gives them (the greater value of each, as Icarus
takes them) and the C-elements' from their specify blocks. They are listed
below and come to 2.159 ns, 0.5% under the simulated cycle. 0.72 ns of it is
the delay line, which is the margin given to the sender's data.

==================================== ============= =============
step                                 rin rising    rin falling
==================================== ============= =============
wire from rin                        0.020 ns      0.017 ns
valid_delay_0 and valid_delay_1      0.360 + 0.357 none
st_ac2_1, P then A to Y              0.1946        0.2688
sg13g2_and2_1                        0.090         0.080
st_c2_1, A to Y                      0.1955        0.3745
sg13g2_buf_1 to ain                  0.098         0.104
half loop                            1.315 ns      0.844 ns
==================================== ============= =============

6 Sign-off
==========

The sign-off run of ``bash .ci/run`` at commit b698805 (``signoff run
signoff/stlib.toml``, signoff 1.6c, pinned to two cores) judged the six
cells, the ring and protocol benches and the routed block. Its checks and
their outcomes are given below. The failing items (the Liberty of
st_sstfb_1 and st_gasp_1, and the protocol rows sstfb_swing,
sstfb_pw_active and sstfb_pw_inactive at the greatest load) stand on
signoff/pending, so the verdict in CI is SIGNOFF OPEN.

========= ======== ============================================================
check     items    outcome
========= ======== ============================================================
drc       6 of 6   pass, all six cells
abutment  1 of 1   pass, every pair of row cells with kit cells
lvs       12 of 12 pass
pex       6 of 6   pass
lef       18 of 18 pass
original  4 of 4   pass, the cells with devices
logic     11 of 11 pass, both C-elements at tt and ss, st_sstfb_1 by
                   ring_sstfb_three and st_gasp_1 by ring_gasp_four
liberty   30 of 34 open, st_sstfb_1 and st_gasp_1 have no Liberty yet
arcs      62 of 62 pass, both C-elements at tt and ss
spec      30 of 33 every ring row and the reset row of st_gasp_1 pass; every
                   protocol row of st_sstfb_1 passes but sstfb_swing,
                   sstfb_pw_active and sstfb_pw_inactive, open at the
                   greatest load
rebuilt   9 of 9   pass, committed LEF, Liberty and Verilog equal the build
routed    8 of 8   pass, fifo_bd uses every row cell as drawn, DRC and LVS clean
lock      2 of 2   pass
faults    1 of 1   pass, pin A of st_c2_1 moved off its Metal2 track is caught
========= ======== ============================================================

The density and antenna rules are not run on single cells, and the routed
block's timing, antennas and density are not checked by sign-off.
signoff/pending still lists the cells, benches, studies and faults of the
library not yet built, so no release is cut.

7 Limitations
=============

Yosys 0.69 reads the Liberty of the C-elements only with ``read_liberty
-lib``, as black boxes. Without ``-lib`` it stops at "Missing function on
output IQ", because it builds no model from a statetable, which Liberty
allows. The flow never reads Liberty with Yosys, and OpenSTA reads the
statetable without a warning, so the library keeps that form. Tests
liberty-2.1 and liberty-2.2 of tests/liberty.test run both reads on every
test run and fail when either answer changes. Neither Yosys frontend reads
the user-defined primitives of verilog/st_cells.v either, so a design is
synthesised with the C-elements instantiated explicitly in its Verilog.
