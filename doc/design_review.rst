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
