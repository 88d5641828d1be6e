# CI time on a slower machine

## Symptom
The clean-clone `.ci/run` of d7ae79a, on 8 cores with an empty HOME, ran for 132.2 minutes and ended with status 1, over the 120-minute limit. Its build took 5.9 minutes, the tests 21.3 beside the sign-off, and the macro configuration's rows 120.3 with its faults 5.9 more; all 49 rows and 4 faults passed with the figures of the run of 86e9f3f. Two block configurations failed on time-outs: tile_kick at tt in the tile's configuration did not end within its 10 minutes, and tile_delay at ss_hot in the clock's within its 5. Run alone afterwards in the same clone, both configurations passed.

## Cause
The machine, not the decks. One core of it runs the same deck in about twice the time of the machine that the README's CPU table comes from: core128_levels at tt took 904 and 914 s of analysis with its two runs side by side and little else running, against 434 to 466 s with all eight runs at once in the run of 86e9f3f, and tile_delay at tt took 111 s alone against 0.8 to 1.0 minutes. Running fewer runs at once did not help: eight copies of the threshold deck's operating point took 14 to 17 s each, as four copies did. The run kept all 8 cores busy from its first round to its last rows, so the time is the work: 8 cores for about 126 minutes here, against 441 user core-minutes that `time` measured for the run of 86e9f3f.

In the first round the block configurations, the tests and the macro configuration's whole-macro runs (each macro_dc with its threshold search beside it) share 8 cores among 12 to 22 runs, so a block bench takes two to three times its time alone. tile_kick, which takes about 4 minutes of CPU at tt here, went over its 10.

Two parts of the run wasted cores: the decimator's flow, one run of 8.8 minutes, started last of the rows and ran alone for their last 3.7 minutes; and the tests waited for the whole layout although they read only the RTL.

## Fix
None in the circuits, rows, corners, seeds, levels or cycle counts. Each change to how a bench or the build runs was timed on this machine, on what it names, before it went in:
- `.ci/run` starts the tests after `make rtl`, at the lowest priority, and draws the blocks with `make -j`, which runs the counter's flow beside them. The build took 4.7 minutes against 5.9 with four simulations running beside it, and every GDS is the same as the serial build's (KLayout's layout comparison of nikspread, nik_core, nik_tile and nik_counter).
- The decimator's rows come first of the project's rows, so its flow starts with the first of them and ends beside longer runs.
- The model's noise draws are written in line instead of through an automatic task, which Icarus builds a frame for at every call: a 128-slice tone run of 4,096 points took 4.2 to 4.4 s against 5.4 to 5.9 s, and its counts, and those of the dc and wave modes at 64 and 128 slices, are the same to the bit.
- The common-noise deck goes straight to gmin stepping, as the threshold and slice decks do, since the direct solution of the operating point gives up after its 100 iterations in each of the five analyses: 82 s against 116 s on one core (330 against 430 iterations an analysis), every printed figure the same to its last digit.
- tile_kick, tile_delay, bias_start128 and ladder_settle use KLU: at tt 202 against 231, 81 against 94, 136 against 152 and 178 against 223 CPU seconds, with the same printed figures except kickback_mv (0.6 nV lower) and settle_ns (0.02 ns lower). bias_start (87 against 92 s) and clock128 (53 against 54 s) gained too little and keep the sparse solver.
- Every configuration sets `patience = 2`, which doubles every tool's time-out, so that a bench sharing the first round on a machine of this speed ends within it.
- The four whole-core decks (macro_dc, macro_tone, core_levels, core128_levels) take a largest time step of 500 ps in place of the 100 ps that `tran 100p` sets: core_levels at tt took 275 and 278 s against 294 and 295 s of analysis at both seeds, with the same counts at every level, the skew 0.01 and 0.07 ps apart and the setup margin 2 to 3 ps apart. The other three decks were not run alone with it before the CI run.

Tried and left out:
- `itl4=30` in core_levels at tt: the same 11,788 and 11,842 iterations and 827 and 844 rejected time points, so the rejections come from the truncation error, not from Newton's limit.
- In the threshold deck, a maximum step of 200 ps (151 time points against 167, 23.3 against 25.5 s) and a coarser dynamic gmin stepping (189 against 214 iterations): too little to move the searches' time.
- Searching the thresholds from a narrower first range, replayed on the 64 thresholds that each search of d7ae79a found: at 1 mV, ranges of 192 and 128 mV saved at most 2 of the 28 or 29 steps and cost up to 5 more in others; at 6 mV, 192 mV saved 2 to 4 of 19 to 21 steps, but puts every threshold on another grid, which moves sigma and every model figure. With one level a tile and four slices a tile, each slice needs steps of its own once the four intervals part.

## The run after the fix
The clean-clone CI run of e4f2714, with every change above, passed the tests (502 passed, 0 failed, at the lowest priority beside the sign-off) and every configuration as before, but ran for 128.2 minutes: the build 5.3, the macro configuration's rows 116.2 (against 120.3) and its faults 6.7. It kept within 2 minutes of the run of d7ae79a until its last rows, so the changes took about 4 minutes off, and the run stays over the 120-minute limit on this machine. The row `ci_run_time` in `signoff/pending` holds the miss.

Since that run, `.ci/run` starts the macro configuration's rows once the five blocks that it extracts are drawn, and builds the core, the counter strip and the macro's GDS and LEF beside its first round, with the other configurations after them; in the run of e4f2714 the whole build took 5.3 minutes before any row started. Its control flow was run with stand-in make and signoff commands (all passing, a failing `make mim-area`, failing blocks), and its two make commands with `make -n`; it has had no whole CI run.

