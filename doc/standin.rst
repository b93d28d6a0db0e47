Stand-in runs
=============

A macro run that ngspice ends with "timestep too small" gives no figure, and its row stays in signoff/pending with a 'tool:' reason (design notes, cause of the time step collapse). Such a run is repeated outside CI with a smaller maximum step, and the figure that the deck prints is recorded here with the commit that made it. A completed stand-in is evidence for that run on that commit only, because a stop depends on the step sequence and any change to the design moves it.

The pattern stand-in rule (`make standin-pattern`) repeated segments 1, 3 and 4 at ss_cold, which stopped at all three of the pattern bench's steps (1, 0.5 and 0.25 ns) in the run of commit 33096fb, at a 0.1 ns step. It was removed when the pattern decks themselves moved to a 0.1 ns step (design notes, stops with the gated rail), at which each of the nineteen segments run there completed at its corner (the twentieth, segment 2 at fs_hot, had completed at 1 ns).

`make standin` repeats sample 14 of the bitline differential mismatch run at ss_cold, which stopped in the run of d7b050d and completed in the runs of 2320a4f and 33096fb. It copies benches/bl_diff_mismatch.sp to build/standin/ with the `.tran` maximum step set to 0.1 ns, points the bench at the copy through the `mismatch_deck` entry of [vars] in signoff/igurin.toml, and runs it with `signoff sim` at ss_cold. The option --seed of signoff sim starts another draw (seed 14 gives samples 140001 and up), so samples 1 to 14 are all run to reach sample 14. The rule writes the dv_mv line of sample 14 to build/standin/dv_mv.txt and fails when that sample prints none. The columns are simulated from the extracted pair, as in CI. CPU is ngspice's total analysis time of the one sample.

Attempts
--------

================ ======== ================== ======= ================================================== ==========
Run              Corner   Setting            Commit  Result                                             CPU
================ ======== ================== ======= ================================================== ==========
mismatch, 14     ss_cold  step 0.1 ns        ee8bdac 274.1 mV                                           35 s
pattern, 1 3 4   ss_cold  step 0.1 ns        33096fb 0 and 0 bits in each segment                        2269 s
================ ======== ================== ======= ================================================== ==========

The pattern stand-in ran on the decks of 33096fb (the bench's options were added in the next commit, 64ec7fa, without a change to the decks), beside the CI runs of both commits. Segments 1, 3 and 4 at ss_cold completed at the 0.1 ns step with 0 bits wrong in normal and in margin mode, with 12,168 to 12,201 time points (1,425 to 1,450 rejected) and 749 to 763 s of CPU each, about 1.4 times a completed segment at the bench's own 1 ns step.

On ee8bdac, the run of ``make standin`` (JOBS=1) completed all 14 samples at the 0.1 ns step, with dv_mv from 242.3 to 276.1 mV, and sample 14 took 406 time points (43 rejected) and 1,485 iterations.

History
-------

Earlier commits ran the stand-ins through a script that has since been removed. Their attempts are kept below as they were recorded. The three stand-ins of d7b050d were started beside that commit's CI run in the same working session and were still running when the session ended, which ended them, so they have no figure. The pattern runs report the bits read wrong in normal and margin mode, and bl_diff its margin ratio.

================== ======== ===================== ======= ============================================== ======
Run                Corner   Setting               Commit  Result                                         CPU
================== ======== ===================== ======= ============================================== ======
pattern            ss_cold  step 0.5 ns           82ebfde 0 and 0 bits                                   4720 s
pattern            fs_hot   step 0.5 ns           82ebfde 0 and 0 bits                                   3010 s
pattern            fs_hot   step 0.05 ns          82ebfde 0 and 0 bits                                   5356 s
bl_diff            fs_hot   deck's own (0.2 ns)   82ebfde stopped at 52.43 ns                            155 s
bl_diff            fs_hot   step 0.1 ns           82ebfde 0.7432                                         172 s
bl_diff            fs_hot   reltol 1e-4           82ebfde 0.7467                                         265 s
bl_diff            fs_hot   first-order Gear      82ebfde 0.7496                                         301 s
bl_diff            fs_hot   step 0.05 ns          82ebfde 0.7494                                         233 s
mismatch, 7        ss_cold  deck's own (0.2 ns)   82ebfde stopped at 13.42 ns                            93 s
mismatch, 7        ss_cold  step 0.1 ns           82ebfde 170.3 mV                                       130 s
mismatch, 7        ss_cold  reltol 1e-4           82ebfde 170.1 mV                                       151 s
pattern            ss_cold  step 0.5 ns           09fba37 stopped at 213.3 ns
pattern            fs_hot   step 0.5 ns           09fba37 stopped at 2.173 us
bl_diff            fs_hot   deck's own (0.2 ns)   09fba37 completed
mismatch, 7        ss_cold  deck's own (0.2 ns)   09fba37 completed
pattern            ss_cold  step 0.3 ns           d7b050d no figure: ended unfinished
pattern            fs_hot   step 0.3 ns           d7b050d no figure: ended unfinished
mismatch, 14       ss_cold  step 0.1 ns           d7b050d no figure: ended unfinished
================== ======== ===================== ======= ============================================== ======
