=====================================
orrery-slice design review, results
=====================================

1 Review of the plan
====================

The plan was read once before design work began, in three passes that each
looked for one kind of failure: ordinary operation, limits and mode changes,
and the budgets. Each finding is listed below with its failing case, its
severity, the fix or the reason for none, and the test or run that covers
it. A row whose test comes with a later part says so, and that part stands
on signoff/pending.

==== ============================================== ======== ============================================== ==============================================
id   failing case                                   severity fix                                            covered by
==== ============================================== ======== ============================================== ==============================================
R1   A patch that weakens the SSTFB keeper passes   high     Every protocol row is judged under a stated    Comes with the protocol bench and study, one
     every protocol row, because the keepers never           aggressor and the ss leakage, never floats     fault per row; listed on signoff/pending.
     fight the drivers and leakage alone leaves a            becomes a least conductance, and each fault
     wide hold margin.                                       sits just past the least keeper strength.
R2   A layout patch that cuts st_c2_1's staticizer  high     The gate-level test models the slices at       LVS of every run covers the layout against the
     or swaps st_ac2_1's inputs leaves a gate-level          switch level from Magic's extraction, and      schematic now. The gate-level test and its two
     test of hand-written models green.                      only keepers and staticizers are longer than   faults come with the FIFO block; listed on
                                                             the least length.                              signoff/pending.
R3   The sizing loop changes a size in one table    high     One table, cells/NAME/sizes.tcl, is read by    signoff's lvs compares sizes within 1% on
     while the schematic keeps the old one, so               the layout generator and by the schematic      every run, and tests/generate.test fails a
     every resized candidate fails LVS.                      filler, and each must hold exactly the sizes   table with a missing or unused size. The test
                                                             that the template names.                       that resizes a cell and passes netgen comes
                                                                                                            with the sizing loop; listed on
                                                                                                            signoff/pending.
R4   A keeper shortened too far stops a ring, and   high     Every run prints a verdict figure, verdict 0   Comes with the sizing loop and its tests of an
     the loop then aborts or silently skips the              or failed LVS is logged as infeasible, and a   infeasible, a garbled and a missing verdict;
     candidate, or keeps one that breaks a                   missing or garbled verdict stops the loop.     listed on signoff/pending.
     protocol row.
R5   CI on two cores was estimated past 60          high     A budget from counts for 8 and 2 cores, a      make check prints the time of each step and
     minutes, with fault reruns left out.                    short protocol bench, the pin fault caught by  .ci/run the total, in every CI log.
                                                             the pin check, and a 10 ps time step.
R6   A second run of the sizing loop compares       medium   The first sizing lives in                      cells/NAME/sizes.first.tcl exists for every
     against the last best, so no cell improves.             cells/NAME/sizes.first.tcl, which nothing in   cell. The test that runs the loop twice comes
                                                             the build writes.                              with the sizing loop; listed on
                                                                                                            signoff/pending.
R7   Pins on Metal1 tracks k = 1 and 8 lie within   medium   Pins on k = 2 to 7 only, and the pin check     tests/pincheck.test with pads on k = 1, 2, 7
     0.12 um of a rail, and the first pin check              needs a Via1 pad centred on a Metal2 track     and 8 and Metal2 one grid step off track each
     passed them.                                            and a Metal1 track k = 2 to 7 with the rails'  way; the fault m2_off_track in
                                                             spacing kept.                                  signoff/stlib.toml.
R8   The build wrote the committed views in place,  medium   The build writes only into build/, make views  signoff's rebuilt check on lef/, and
     so the rebuilt check compared a file with               copies the views, and the rebuilt check        tests/build.test, which fails if a full build
     itself.                                                 compares committed with built.                 changes git status.
R9   cycle_ps as the period of one rail reads two   medium   cycle_ps is the mean interval between          Comes with the ring bench and its hand count;
     or more times the real cycle when tokens of             transactions on one channel, either rail, and  listed on signoff/pending.
     both values circulate.                                  every run carries tokens of both values.
==== ============================================== ======== ============================================== ==============================================

2 Second review
===============

A second reading of the plan and the specification brought the six cases
below. Each was worked through the plan as it stood, and each held. None of
the parts that they concern was built when the cases were entered. Since
then st_sstfb_1 and every row of its protocol bench have been built, and
they run at tt, ss and both channel loads. On st_sstfb_1 the reset row (S1)
and the no-fight row (S6) pass after the fixes that the datasheet gives in
section 4.5. Pulse width active fails at the greatest load, the very case
of S4 in which the receiver's pulse stops short and a holder finishes the
edge, and it stands on signoff/pending with its figures. Each part not yet
built has a row on signoff/pending that names the cases it must meet.

==== ============================================== ======== ============================================== ==============================================
id   failing case                                   severity fix                                            covered by
==== ============================================== ======== ============================================== ==============================================
S1   No transistor-level bench asserts RN, because  high     A reset row at both corners and both channel   The reset rows sstfb_reset and gasp_reset,
     rings place their tokens by .ic. The sizing             loads: rails full, state nodes active, RN low  which run at tt, ss and both loads. The row
     loop can then shrink the reset devices and              for 2 ns, then every rail within 5% of empty,  of st_stfb_1 and the sizing verdict are
     every row still passes, while on silicon a              every state node idle and no transaction for   listed on signoff/pending.
     strong holder keeps a rail high through reset           20 ns. The row is part of the sizing verdict.
     and the block starts with false tokens.
S2   A PCCD drawn as a wide NOR of D00, D01, D10    high     The pull-down is (D00 or D01) in series with   A PCCD bench row in which either channel
     and D11 reports completion when only one of             (D10 or D11).                                  arrives alone and V stays inactive until the
     its two channels has arrived, and a model                                                              other arrives; comes with st_pccd_1, listed on
     written from the same description agrees with                                                          signoff/pending.
     the circuit.
S3   Nothing checks that G of st_gasp_1 captures    high     A GasP lane bench with four extracted stages,  The GasP lane bench, listed on
     data. At ss a loaded G can be too short, or             eight sg13g2_dlhq_1 latches on each G and the  signoff/pending as library:bench:gasp_lane.
     the data late, while the control ring still             lane's wire load. G's swing and width, the
     runs.                                                   latches' set-up and hold and the bytes
                                                             captured are rows at both corners.
S4   Protocol rows state no channel load, while     high     One greatest channel load (20 fF, 100 ohm in   Every protocol row at both loads, and a
     Liberty allows any load of its table. On a              series, a quarter of it as coupling). Every    Liberty test that reads max_capacitance on the
     long channel the pulsed driver stops with the           protocol row runs at the least and the         channel pins; comes with the protocol bench
     far end below 90%, and only a keeper finishes           greatest load, and Liberty writes the greatest and the single-track cells, listed on
     the edge.                                               as max_capacitance on every channel pin.       signoff/pending.
S5   GasP wires have no hold or noise row, so the   high     Swing, hold, pulse width and never floats run  The protocol rows of st_gasp_1; listed on
     sizing loop can weaken their keepers. A                 on the L and R wires of st_gasp_1 too, with a  signoff/pending with st_gasp_1, the protocol
     stalled lane with a switching neighbour then            100 ns stall and the aggressor firing, and     bench and the sizing loop.
     loses or gains a token.                                 they are part of its sizing verdict.
S6   No row forbids the sender and the receiver     high     A no-fight row at both corners and loads: the  The no-fight row of each single-track slice;
     from driving a rail in opposite directions at           sender's pull-up is off before the receiver's  listed on signoff/pending with the cells and
     once, so a slice that shorts VDD to VSS in              pull-down turns on, and the reverse (margin as the protocol bench.
     every transaction passes every row.                     in T2).
==== ============================================== ======== ============================================== ==============================================

3 Review after the first landing
================================

The revised plan was read again against the requirements after the first
landing. The cases below were found, and S7, T4 and T5 are covered now.

==== ============================================== ======== ============================================== ==============================================
id   failing case                                   severity fix                                            covered by
==== ============================================== ======== ============================================== ==============================================
S7   The pin check parsed LEF with a tokenizer of   medium   The pin check reads LEF through OpenROAD's Tcl tests/pincheck.test, whose cases were rerun on
     its own, while OpenROAD's reader, which the             database and judges only geometry. It lives in the new reader with their verdicts kept, and
     block flow uses, reads the same files. A LEF            tech/ beside the slice plan that it enforces.  the fault m2_off_track in signoff/stlib.toml.
     that OpenROAD reads differently from that
     parser would pass the pin check and fail in
     the router.
T1   At ss with the greatest load, one aggressor    high     The 5% band holds for a quiet rail only. A     The protocol rows at the greatest load, with
     edge moves a held rail by about 0.22 V, four            disturbed held rail must stay on its side of   the protocol bench and the keeper study;
     times the 5% band that swing, hold and pulse            the receiving gate's threshold by at least 20% listed on signoff/pending.
     width active asked for. Only a keeper as                of VDD and be back in the band before the next
     strong as a driver could pass, so the study             capture. The aggressor edge is 100 ps, 10% to
     would find a least strength set by the band             90%.
     rather than by noise.
T2   The no-fight row first asked for 0.5 FO4       high     Off and on are judged at the kit models'       The no-fight row, whose bench prints the
     between the sender's pull-up gate at 90% and            threshold voltages at the corner, with a       threshold voltages it used; listed on
     the receiver's pull-down gate at 10%. With a            margin of at least zero.                       signoff/pending with the protocol bench.
     pulse of 3 and a cycle of 6 transitions the
     hand-overs share a slot, so a stage drawn to
     the template fails at every sizing.
T3   The sizing loop came before the protocol rows  high     Every protocol row comes with its single-track The order of work; the rows of signoff/pending
     and the keeper study, so it would either stop           cell, and the study comes before the sizing    for the protocol bench and the sizing loop say
     on missing verdict figures or walk st_gasp_1            loop.                                          so.
     to its weakest keeper, which the later study
     then fails.
T4   The two-core CI budget was 58 minutes, over    medium   CI is run pinned to two cores at each review,  The two-core CI run of section 4, repeated at
     the 50 minutes at which counts are cut, and             with each step's time recorded, and counts are each review.
     only the eight-core time had been measured.             cut when the total passes 50 minutes. 11
     The faults were counted as 10 where 11 are              faults are budgeted.
     planned.
T5   The pin check failed only a shape that was     medium   Every signal pin of every listed cell needs    Three cases in tests/pincheck.test: a pin with
     present and wrong, so a pin with no Metal1              both shapes, and the macros read must equal    no Metal1 shape, a pin with no Metal2 shape
     shape, a pin with no Metal2 shape or a missing          the cell list.                                 and a LEF that lacks a listed cell.
     macro passed.
==== ============================================== ======== ============================================== ==============================================

4 Review after the protocol bench
=================================

The plan was revised after the protocol bench, and the revision was read
again against the requirements with the measured figures of the built
cells. The cases below were found. U1 is covered now, and the others come
with the parts that they name.

==== ============================================== ======== ============================================== ==============================================
id   failing case                                   severity fix                                            covered by
==== ============================================== ======== ============================================== ==============================================
U1   One single-track ring took about 7 minutes of  high     Each token count is a run of its own that      The ring bench of st_sstfb_1 as one deck per
     a two-core CI run, because all token counts             stops by its own count, the one-token run      token count (bench/ring_decks.tcl), and the
     shared one deck that ran until the one-token            after three periods, so signoff runs them      two-core CI time of section 5.
     ring had counted 24 transactions. Five or six           side by side.
     such rings would take CI past 60 minutes.
U2   The FIFO was to route against a 20 fF channel  high     Each drive's greatest channel load is found by library:study:greatest_channel_load on
     limit that st_sstfb_1 fails, since the study            bisection before a block routes its channels,  signoff/pending.
     that sets each drive's limit came later.                with the GasP protocol rows.
U3   OpenROAD's parasitic estimate gives            high     The routed block is extracted with OpenRCX and library:block:fifo8 on signoff/pending.
     capacitance to ground only, so a bus of                 the kit's rules, and each rail's total and
     converter rails passes a total-load check               coupled capacitance are held to the bench's.
     while coupling lifts a held rail past its
     margin.
U4   Moving st_sstfb_1's rows to its own greatest   medium   Rows at a drive's own load are added beside    stlib:spec:sstfb_pw_active stays on
     load, where they pass, would remove the                 its 20 fF rows, and a failing 20 fF row stays  signoff/pending with its figures;
     pending row of the measured 20 fF failure.              on signoff/pending with its figures.           library:cell:st_sstfb_2 and
                                                                                                            library:study:greatest_channel_load.
U5   A tri-state buffer released through a          medium   Each converter channel ends in a library slice library:block:fifo8 on signoff/pending.
     C-element turns off after the slice's                   built on the SSTFB's driver and holder, or
     pull-down has turned on, so every token of              meets every protocol row on its own, in a
     the FIFO's converters would fight.                      bench of converter, slices and converter.
==== ============================================== ======== ============================================== ==============================================

5 Finding of a later bench
==========================

The protocol bench at the greatest load gave the finding below.

==== ============================================== ======== ============================================== ==============================================
id   failing case                                   severity fix                                            covered by
==== ============================================== ======== ============================================== ==============================================
W1   One free-running aggressor never fell late in  medium   Ten rings whose aggressors start 0.19 ns       stlib:spec:sstfb_swing and
     a pull-up's pulse, where its edge leaves the            apart.                                         stlib:spec:sstfb_pw_inactive on
     rail short of its band.                                                                                signoff/pending.
==== ============================================== ======== ============================================== ==============================================

6 CI time on two cores
======================

CI was run on a fresh clone pinned to two cores (``taskset -c 0,1 bash
.ci/run``, empty HOME). Each step's time, as the CI log printed it, is given
below for the landing before the ring bench was split (commit e6f421f), for
the split (commit 09cc6e7), for the library with st_gasp_1, its ring
bench, its reset row and its lane in the block (commit 4bae50f), and for
the protocol bench with ten rings at the greatest load (commit b698805).
In the last run other jobs shared the two cores during the tests, the
rebuild and the block. The total is far below the 50 minutes at which
counts are cut, and the faults counted so far are one of the 11 budgeted.

=========== =========== =========== =========== =========== ==========================================
step        e6f421f     09cc6e7     4bae50f     b698805     contains at b698805
=========== =========== =========== =========== =========== ==========================================
install     0 s         0 s         1 s         0 s         packages present, tools found
tests       42.7 s      52.4 s      57.9 s      159.5 s     736 unit tests, a full build in a copy
                                                            among them
rebuild     30.3 s      33.6 s      33.1 s      90.9 s      every view, with 79.7 s of
                                                            characterisation
pincheck    0.1 s       0.1 s       0.1 s       0.4 s       15 pins of six cells
block       4.0 s       4.1 s       9.8 s       30.2 s      flow and GDS merge of fifo_bd, 671
                                                            instances
routecheck  0.0 s       0.0 s       0.0 s       0.2 s       456 signal pins
gatelevel   0.0 s       0.0 s       0.0 s       0.2 s       96 bytes through the routed block
signoff     397.3 s     179.1 s     208.6 s     879.5 s     every check; spec 876 s of it, with 16
                                                            ring runs and 8 protocol runs, two of
                                                            them of ten rings
total       475 s       270 s       311 s       1162 s
=========== =========== =========== =========== =========== ==========================================
