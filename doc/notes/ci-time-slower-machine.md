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

## The project's CI run of eaae313
The project's CI ran eaae313, with the rows started once the five blocks are drawn, and stopped at its 7,200 s: the macro configuration's rows took 6,918 s (115.3 minutes, against 116.2 in the clean-clone run of e4f2714), and with the build before them and the planted faults after them the run could not end within the limit. The reorder changed little because the cores were already busy: what is left is work, not waiting.

## Second round: less work in the model and the threshold search
Two parts of the work could be done with less CPU and the same figures:
- The model ran in Icarus. Verilator builds it in about 20 s of one core in the run's folder and then runs it about ten times as fast: at tt, seed 1, the 20 drawn sets took 27 s against 122 s at 64 slices and 33 s against 390 s at 128 slices, builds included. Every count of every tone, every trimmed code, SFDR, third harmonic, gain and window figure came out the same to the bit at both sizes (both runs of nik::sets::run on the same parameters, compared line by line). Verilator had first counted 0 or 1 in every cycle of a tone that Icarus counted 7 to 64, while the model gave each decision its own delayed assignment inside the loop; the decisions now leave as one vector, which Icarus also counts as before. The macro_dc, model and split benches build the model; the counter's own bench still runs the counter and the model in Icarus.
- Each step of the threshold search started its transient from an operating point found by gmin stepping from nothing, 8 to 10 s of the 25 to 28 s of a step at tt on one core. A first session now finds the operating point once and reads every node; the search's session takes those voltages as nodesets, so each step's operating point converges in a few direct iterations. Side by side under the same load, three steps at tt, seed 1, code 8 took 21.3, 19.0 and 24.1 s against 27.4, 29.1 and 28.3 s, with the same decisions. The whole search at code 0 and 6 mV (model, tt, seed 1) found all 64 thresholds that the CI run of e4f2714 found, to the printed digit, in 20 steps and 513 s including the first session, beside another search; the search at code 8 and 1 mV (macro_dc, tt, seed 1) found all 64 of its thresholds and the 39.65 mV split, in 29 steps and 720 s.

## The run after the second round
The clean-clone CI run of cfb0993 (fresh clone, the shared lock beside it, empty HOME, 8 cores) ended with status 0 in 110.9 minutes, within the 120-minute limit; `time` measured 852.6 user and 5.3 system core-minutes. The leaf blocks took 0.1 minutes, and the core, the counter strip, the macro's GDS and LEF and `make mim-area` 12.7 minutes beside the first round. The macro configuration's rows took 106.0 minutes (6,359 s, against 116.2 in the run of e4f2714), with all 49 met, and its four faults 4.8 minutes (the ladder's split run took 60 s against 286 s). Every one of the 350 values that the rows recorded equals the run of e4f2714's. The tests passed (504 passed, 0 failed) at the lowest priority, ending 108 minutes in. The other configurations, started after the build, ended as before: bias, clock, input, ladder and tile SIGNOFF PASS in 9.9, 9.0, 7.7, 5.9 and 22.6 minutes, and the assembled macro's SIGNOFF OPEN only on its 'tool:' MIM.gR row, in 29.9 minutes.

The first round held the build beside it, so it ended 51 to 57 minutes into the rows, against 43 to 52 in the run of e4f2714: starting the rows before the build saved no time, as the project's CI run of eaae313 had shown. The saving is in the runs after it: the eight model runs took 7 to 14 minutes each against 21 to 23, and core128_levels started 84 to 91 minutes in, against 88 to 98. The run stays over the architecture's budget of 75 minutes, which was set on a machine about twice as fast; that miss stands in `signoff/pending` as `ci_run_time`.

