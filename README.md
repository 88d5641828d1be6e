# Nikspread

Nikspread is a hard macro for a processor die that watches AC noise on the core supply grid. It is a 200 MS/s stochastic flash digitizer on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 100 C) and reports a registered count from 0 to 64 every cycle.

Sixty-four slices compare the differential input with a shared reference. Their thresholds are spread by their own device mismatch, so the count follows the input through the summed threshold density. Thirty-two slices see a reference of +delta and thirty-two see -delta. With delta equal to the threshold spread sigma, the summed density is maximally flat around zero, so the count is used without correction. A 128-slice version, `nikspread128`, doubles the slices in two rows of tiles and adds a decimating filter whose window statistics slower logic can read (section "The 128-slice version"). The principle follows Ham, Matsuoka, Wang and Taniguchi, "Design of a 500-MS/s stochastic signal detection circuit using a non-linearity reduction technique in a 65-nm CMOS process", IEICE Electronics Express 8(6), 2011 (Sections 2 and 3).

## Block diagram

![The assembled macro as drawn](doc/nikspread.png)

The assembled macro is 732.6 by 630.7 um (0.462 mm2). The 16 tiles stand in one row under the counter strip along the top edge, and the clock and bias, the reference ladder and the input network's two capacitor banks lie below them, with the analog pins on the bottom edge. `make layout` draws it, and `make block-png` renders the picture.

```
 INP --||-- TP --+--------------------------- 16 tiles x 4 slices ---- D[63:0] ---> nik_counter ---> COUNT[6:0]
 INN --||-- TN --+  50 + 50 ohm, centre tap    preamplifier, double-tail    input and output
                 |  to the ladder midpoint     comparator, NOR SR latch     registers on CLKD
 VREFH -- 30-segment rppd ladder -- VREFL      two 16:1 TG trees --- VRP, VRN (group B swapped)
 IBIAS -- nik_bias (replica of the slice stack) --- tail gate line --- all tiles
 CLK ---- nik_clock --- trunk --- 16 leaf drivers (CLK, CLKB)
                    \-- CLKD (0.8 ns after the falling edge of CLK) ---> counter, port
```

## Results

Every figure below is from one `.ci/run` on a clean clone of commit 86e9f3f on 2026-12-25, with the shared lock beside it and an empty HOME, which took 60.6 minutes on 8 cores. It ran the tests (502 passed, 0 failed) and `signoff run` on all seven configurations, and passed the lock check in each. Every part that sets its exit status passed, so it ended with status 0. A second clean-clone run, of bda72d7 (which adds only this record's documents and a comment in `analog/nik_clock128.spice`), ended with status 0 in 62.2 minutes and gave every figure of the first. Every block that is drawn is the netlist that signoff extracts from its layout (capacitance only) in every bench that uses it: the 16 four-slice tiles, the input network, the reference ladder, the tail bias and the clock. The slice's own blocks (preamplifier, comparator, clock driver) have no layout of their own; where a bench uses them alone they are schematic, with the capacitance that the tile's extraction finds on each slice net put beside them. The last column says which blocks were extracted in each row. Mismatch rows use the fixed seeds of the sign-off configuration. Figures of the model come from the real-number model, whose parameters that run took from the transistor decks at the same corner and seed.

Six configurations end SIGNOFF PASS: every row of the macro configuration, the 128-slice version's included, is met and its four planted faults are caught, and each drawn block passes DRC, LVS and its own row alone (section "Drawn blocks"). The assembled macro's configuration ends SIGNOFF OPEN: nik_core and nikspread match in LVS, the LEF passes, core_resolved is met on the core's flat extraction at every corner and its planted fault is caught, and DRC fails only rule MIM.gR, the chip total of MIM, which signoff reads for both cells placed side by side (298,503 um2). That item stands in `signoff/pending` as a 'tool:' row, and `make mim-area` finds 149,252 um2 in each cell alone, within 174,800 um2. signoff labels the rows of macro_dc, model, slice, preamp, the bias benches and the tile benches "met on the schematic" because those benches also use a schematic slice block (the model's slice deck, the 64 preamplifiers that load the bias line, the 15 clock drivers that load the trunk); the rows of macro_tone, noise and split it labels "met".

| Row | Limit | Result | Corners | Bench | Extracted in the row |
|---|---|---|---|---|---|
| slice_sigma | 25 to 60 mV | 32.4 (ss_cold) to 43.6 mV (ff_cold) | all four, 64 samples each | slice | bias; the slice is schematic with the tile's wiring beside it, the ladder its output resistance and decoupling |
| macro_monotonic | smallest rise at least 0 counts | 1 count (ss_hot and ss_cold, both seeds) to 2.5 counts | all four, two seeds | macro_dc | tiles, input, ladder, bias, clock |
| macro_resolved | 0 slice-cycles | 0 in every run | all four, two seeds | macro_dc | tiles, input, ladder, bias, clock |
| model_agreement | at most 2 counts | 0.0 (ss_hot seed 1, ss_cold seed 2) to 1.5 counts (tt, seed 2); 0.5 and 0.5 at ff_cold | all four, two seeds | macro_dc | tiles, input, ladder, bias, clock; and the model |
| tone_amplitude | 18 to 36 counts | 25.9 and 29.1 counts | tt, two seeds | macro_tone | tiles, input, ladder, bias, clock |
| tone_residual | at most 6 counts | 2.72 and 1.46 counts | tt, two seeds | macro_tone | tiles, input, ladder, bias, clock |
| analog_power | at most 20 mW | 2.95 mW | tt, two seeds | macro_tone | tiles, input, ladder, bias, clock |
| sfdr | at least 18 dB (stretch 24 dB) | 23.9 (ss_hot, seed 2) to 24.8 dB; the stretch row is met in 5 of 8 runs | all four, two seeds | model | all five in the threshold, ladder and noise decks; one schematic slice for the gain ratio and the slice noise |
| hd3_reduction | at least 6 dB | 7.19 (ff_cold) to 9.45 dB | all four, two seeds | model | as sfdr |
| clock_to_output | at most 2.0 ns at ss_hot | 1.18 ns | ss_hot | tile_delay | tile, ladder, bias, clock |
| kickback | at most 2 mV (stretch 1 mV) | 0.11 to 0.29 mV (ff_cold) | all four | tile_kick | tile, ladder, bias, clock |
| tile_kickback | at most 2 mV, tile alone | 0.11 to 0.29 mV (ff_cold), `signoff/nikspread_tile.toml` | all four | tile_kick | tile; ladder, bias and clock schematic |
| common_noise | at most 200 uV rms | 41.1 to 48.1 uV rms (ss_hot), estimate from .noise | all four | noise | tiles, input, ladder, bias, clock |
| counter_bench | 0 failures | 0 (2,882 counts compared) | one run | counter_bench | RTL and model |
| counter_reset | 0 unknown bits | 0 | one run | counter_bench | RTL and model |
| counter_setup | at least 0 ns | 0.108 ns (slow Liberty corner) | one run, slow and fast | counter_flow | routed counter |
| counter_hold | at least 0 ns | 0.109 ns (fast Liberty corner) | one run, slow and fast | counter_flow | routed counter |
| counter_route | 0 markers | 0 | one run | counter_flow | routed counter |
| preamp_bandwidth | at least 300 MHz | 368 (ss_cold) to 495 MHz | all four, 8 samples | preamp | bias, ladder; the slice is schematic with the tile's wiring |
| preamp_gain | 1.5 to 3 | 1.75 (ff_cold) to 2.73 (ss_cold) | all four, 8 samples | preamp | bias, ladder |
| preamp_current_cm | at most 10 % | 7.2 % (ss_cold, sample 4) | all four, 8 samples | preamp | bias, ladder |
| preamp_gain_cm | at most 10 % | 5.8 % (ss_cold, sample 4) | all four, 8 samples | preamp | bias, ladder |
| preamp_ratio_cm | at most 5 % | 3.7 % (ss_cold) | all four, 8 samples | preamp | bias, ladder |
| bias_phase_margin | at least 60 deg | 87.8 (ss_cold) to 88.2 deg | all four | bias_loop | bias, ladder; 64 schematic preamplifiers on the line |
| bias_loop_gain | at least 26 dB | 39.6 (ff_cold) to 44.9 dB | all four | bias_loop | bias, ladder |
| bias_start_ibias | at most 2000 ns | 993 to 995 ns | all four | bias_start | bias, ladder; 64 schematic preamplifiers |
| bias_start_supply | at most 2000 ns | 876 to 938 ns (ss_hot) | all four | bias_start | bias, ladder |
| bias_start_final | at most 1 % | under 0.0001 % | all four | bias_start | bias, ladder |
| tile_toggle | at most 2.0 ns | 0.46 to 1.18 ns (ss_hot) | all four | tile_delay | tile, ladder, bias, clock |
| split_hd3_reduction | at least 6 dB | 7.83 (ff_cold) to 7.87 dB | all four | split | ladder; and the model |
| core_resolved | 0 slice-cycles | 0 in every run, `signoff/nikspread_macro.toml` | all four, two seeds | core_levels | the assembled core, flat |
| core128_monotonic | smallest rise at least 0 counts | 28 (ss_cold, seed 2) to 33 counts | all four, two seeds | core128_levels | tiles, input, ladder, bias; nik_clock128 schematic, row wiring estimated |
| core128_resolved | 0 slice-cycles | 0 in every run | all four, two seeds | core128_levels | as core128_monotonic |
| sfdr128 | at least 18 dB (stretch 24 dB) | 25.30 (tt, seed 1) to 26.41 dB; the stretch row is met in every run | all four, two seeds | model | as sfdr |
| hd3_reduction128 | at least 6 dB | 7.91 (tt, seed 1) to 9.83 dB | all four, two seeds | model | as sfdr |
| clock128_edge | at most 80 ps | 36.9 to 65.6 ps (ss_hot) | all four | clock128 | none; nik_clock128 and its leaf drivers schematic, row wiring estimated |
| clock128_skew | at most 20 ps, no mismatch | 1.97 to 2.15 ps (ss_cold) | all four | clock128 | as clock128_edge |
| clock128_clkd_early, clock128_clkd_late | 0.5 to 1.1 ns after CLK falls | 0.547 (ff_cold) to 1.053 ns (ss_cold) | all four | clock128 | as clock128_edge |
| bias128_phase_margin | at least 60 deg | 88.6 (ss_cold) to 89.1 deg | all four | bias_loop128 | bias, ladder; 128 schematic preamplifiers on the line |
| bias128_start_ibias | at most 2000 ns | 995 to 998 ns (ss_hot) | all four | bias_start128 | bias, ladder |
| bias128_start_supply | at most 2000 ns | 875 to 939 ns (ss_hot) | all four | bias_start128 | bias, ladder |
| bias128_start_final | at most 1 % | under 0.0001 % | all four | bias_start128 | bias, ladder |
| ladder_settle | at most 3000 ns, the trim's wait | 468 (ff_cold) to 1444 ns (ss_cold), 16 tiles | all four | ladder_settle | ladder, input; tile loads estimated |
| ladder128_settle | at most 3000 ns, the trim's wait | 806 (ff_cold) to 2475 ns (ss_cold), 32 tiles | all four | ladder_settle | as ladder_settle |
| decimator_bench | 0 failures | 0 (292,469 checks) | one run | decimator_bench | RTL of both counters and the decimator |
| decimator_reset | 0 unknown bits | 0 | one run | decimator_bench | RTL |
| decimator_setup | at least 0 ns | 0.7125 ns (slow Liberty corner) | one run, slow and fast | decimator_flow | routed decimator |
| decimator_hold | at least 0 ns | 0.1064 ns (fast Liberty corner) | one run, slow and fast | decimator_flow | routed decimator |
| decimator_route | 0 markers | 0 | one run | decimator_flow | routed decimator |
| decimator_cells | at most 1,500 | 1,397 | one run | decimator_flow | routed decimator |

Against the clean-clone CI run of 8e0b577, the macro's wrapper now carries the top-level wiring of the drawn core (`analog/nik_core_loads.spice`, from its extraction) in place of hand estimates, and the counter's pin loads. At tt the macro_dc figures did not move, nor did any decision (note "The core as a subcircuit, and its loads from the extraction"). tone_amplitude went from 26.0 to 25.9 counts at seed 1, tone_residual from 2.75 to 2.72 counts, and analog_power from 2.99 to 2.95 mW. At the slow corners a slice or two that sits within a few mV of a level now decides the other way: model_agreement went from 0.0 to 1.0 counts at ss_cold, seed 1, and the smallest setup margin in macro_dc from 1.02 ns (ss_hot, seed 2) to 0.70 ns (ss_cold, seed 1), from slice 12 at 53.5 mV, 2.5 mV below its threshold, which resolves 2.7 ns after the clock. Every row still holds.

All seven planted faults are caught. `decimator_squares_of_counts` (SQUARES taking the sum of the two counts' squares in place of the square of their sum) fails `decimator_bench` with 48,592 failed checks. `bias_half_replica` (eight of the replica's 16 tails left out of the schematic and the layout script alike, the row spread over its old length so that LVS still matches) fails `preamp_gain_cm` (up to 75.9 % at ss_cold; 16 of its 32 runs outside the limit). `ladder_vrn_on_vrp_tree` (the VRN tree's last stage on the VRP tree's nodes, in the schematic and the layout script alike) gives a split of 0 mV at every code and a third-harmonic reduction of 0 dB in the split bench at every corner, which fails `split_hd3_reduction`. `counter_drops_slice` (the ones loop of each group of 16 stopping one bit short) fails `counter_bench` with 2,088 failed checks, `tile_reference_swap` fails the tile's LVS and `bias_tail_off_line` the bias's LVS. `core_trunk_half_open` (the clock trunk's bus in `layout/nik_core.tcl` stopping just right of its feed, so tiles 8 to 15 are off the trunk) fails the core's LVS, where the port clkt lacks the gates of 16 transistors of each type.

`model_agreement` had missed at ff_cold (2.2 and 3.0 counts in the clean-clone CI run of b9a1d32) for two reasons, both in how the decks were run. The time step that ngspice's default trtol of 7 allows did not resolve the comparators' regeneration there: a threshold search at reltol=1e-3 lay 9.4 mV rms (up to 44 mV) from one at reltol=1e-5, and with trtol=1 it lies within 0.8 mV rms, as close as reltol=1e-4. And the threshold deck's operating point left every SR latch at its metastable point, which drew 6.6 mA through the latches and line buffers, let the supply sag 1.3 mV and put the thresholds 2.6 mV on average below those of the running macro. Both decks now run with trtol=1, the threshold deck holds each latch low in its operating point, and both use ngspice's KLU solver. The notes "Model agreement at ff_cold and the transient tolerance" and "Threshold deck: SR latches at their metastable point" give the runs.

In one preamp run (ss_cold, sample 3) two operating points converged only through ngspice's transient fallback, which signoff notes. That sample's figures lie within the spread of the other seven at ss_cold (bandwidth 369.7 MHz against 368.2 to 391.1, gain 2.70 against 2.51 to 2.73).

The benches print further figures that have no row:

| Figure | Bench | Result |
|---|---|---|
| setup margin of D at the counter's input register | macro_dc | 0.70 ns (ss_cold, seed 1; one slice at one level, 2.5 mV from its threshold) to 2.14 ns; every other line 1.21 ns or more |
| setup margin of D at the counter, clock skew across the 64 slices, VDD current | core_levels | 1.155 (ss_hot, seed 1) to 2.184 ns; 13.5 (ff_cold) to 57.7 ps (ss_cold); 2.11 to 2.51 mA |
| slice-levels whose decision differs between model and transistors | macro_dc | 0 (ss_hot seed 1, ss_cold seed 2) to 4 (tt, seed 2) of 512 |
| threshold search steps | macro_dc at 1 mV, model at 6 mV | 28 to 29, and 19 to 20 |
| sigma of the 64 thresholds at code zero, 6 mV search | model | 27.1 (ss_cold) to 43.0 mV (ff_cold) |
| gain ratio of the reference pair to the input pair | model | 0.987 to 1.027 |
| slice noise at the input, preamplifier alone, 1 kHz to 1 GHz | model | 0.75 to 1.05 mV rms |
| split codes chosen by the trim for the 20 drawn sets | model | 4 to 10 |
| ladder split at code 1 and at code 15 (against 5 and 75 mV) | model | 4.90 to 4.93 mV, and 74.21 to 74.32 mV |
| count's gain at the trimmed code, median of the 20 sets | model | 0.36 (ff_cold) to 0.55 counts/mV (ss_cold), with 27 to 32 % standard deviation over the sets |

Each block's shortest bench was also run at four crossings of the corners (slow and cold at 1.08 V, fast and hot at 1.08 V, slow transistors with low-corner passives, fast transistors with high-corner passives), before the periphery was drawn. The page "Crossings of the corners" tabulates them. The datasheet gives the macro's ports, operating conditions, trim and curves.

![Drawn tile](doc/nik_tile.png)

## Running it

You need `signoff`, the project's sign-off tool, on your PATH, with ngspice 45 (with d_cosim), Icarus Verilog, Verilator 5 (which builds the real-number model in the benches that run it), Magic 8.3, KLayout's Python module (`$PYTHON_EXE`), Tcl 8.6 and GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` its last line is SIGNOFF OPEN, which is not a sign-off.

Run the whole macro at typical (the main job, two mismatch seeds each of `macro_tone` and `macro_dc`):

```
make macro
```

Run the 128-slice macro at typical, the eight-level deck and the tone deck at two seeds each:

```
make macro128
```

Run the tests of the measurement script, which `.ci/run` also calls:

```
make test
```

Run the model bench at typical (threshold deck at code zero, ladder, one slice, the noise deck, then the trim and the spectrum of 20 drawn threshold sets), and the counter's OpenROAD flow:

```
make model
make counter-flow
make decimator-flow
```

Draw the datasheet's plots from a sign-off run of the macro configuration (it installs gnuplot when it is missing):

```
make plots PLOT_SPEC=build/signoff/nikspread/spec
```

Draw every block from its script into `build/layout/` (`make layout DRAWN=nik_ladder` draws one), and render the pictures:

```
make layout
make block-png
```

The slice and preamp benches carry the wiring that the tile's extraction finds on slice 0's nets, in `bench/nik_slice_loads.spice`. After you change the layout, extract the tile and write that file again:

```
make slice-loads
```

The assembled macro's wrapper carries the top-level wiring between the core's blocks in `analog/nik_core_loads.spice`, which `make core-loads` writes from the core's extraction. Run it again after you change `layout/nik_core.tcl`. `make mim-area` sums the MIM of the macro and of the core, each alone, against the kit's recommendation for a whole chip (rule MIM.gR, 174,800 um2):

```
make core-loads
make mim-area
```

`make signoff` draws every block, runs every bench at every corner and judges each row in all seven configurations: `signoff/nikspread.toml` for the macro's rows, `signoff/nikspread_macro.toml` for the assembled macro (DRC, LVS and LEF of nikspread and its core, and the flat extraction of the core in `core_levels`), and `signoff/nikspread_tile.toml`, `nikspread_input.toml`, `nikspread_ladder.toml`, `nikspread_bias.toml` and `nikspread_clock.toml` for each drawn block alone (DRC, LVS and its own rows). `.ci/run` does the same after the tests and prints `signoff/pending`. `make -j3 crossings` runs each block's shortest bench at the crossings of the corners, outside CI.

## The 128-slice version

`nikspread128` holds 32 tiles in two rows of 16, both counters and the decimating filter, and keeps the slice, the tile, the ladder, the input network and the bias. Its core is not drawn yet. Its benches use every drawn block's own extraction, `nik_clock128` as schematic and each row's wiring estimated from the 64-slice core's extraction, and co-simulate both counters and the decimator as one Icarus model (`rtl/nikspread128_digital.sv`). Its rows stand in the results table above with the other rows of the macro configuration.

`make macro128` runs an eight-level deck and a tone deck like the 64-slice macro's on the 128-slice macro at tt, two seeds each. The figures below are from that target's two `signoff sim` commands, run side by side in a clean clone of commit 8e97535 on 2026-12-25, each deck about 37 minutes (2,178 to 2,235 s of analysis) on one core.

| Figure | Seed 1 | Seed 2 |
|---|---|---|
| Mean count at -120, -86, -51, -17, +17, +51, +86, +120 mV (ten cycles a level) | 1, 6, 27, 57, 81, 102, 120, 128 | 1, 6, 27, 50, 80, 106, 122, 128 |
| Smallest rise between adjacent levels | 5 counts | 5 counts |
| Unresolved slice-cycles, DC and tone | 0 and 0 | 0 and 0 |
| Tone's fitted fundamental (80 mV peak at INP - INN, 13 cycles in 64) | 53.2 counts | 55.8 counts |
| Rms of the count about the fitted sine | 3.35 counts | 1.39 counts |
| Analog power (tone deck) | 5.98 mW | 5.99 mW |
| Clock skew across the 128 slices, DC and tone | 20.6 and 20.5 ps | 15.3 and 15.3 ps |
| Smallest setup margin of D at the counters, DC and tone | 2.16 and 1.82 ns | 2.05 and 1.97 ns |

Every level's count is the same in each of its ten cycles, because ngspice's devices are silent in a transient. The fundamental is about twice the 64-slice macro's (25.9 and 29.1 counts), and the analog power is within the architecture's 7 mW at typical. The skew is the same in core128_levels at tt (20.6 and 15.3 ps) and misses the architecture's 20 ps at seed 1, and at both seeds at ss_hot and ss_cold (up to 38.6 ps), which stands in `signoff/pending`.

## CPU time

The figures below are from the clean-clone `.ci/run` of 86e9f3f on 2026-12-25 that gave the results above, on 8 cores (`nproc` printed 8) with an empty HOME. It took 60.6 minutes of wall time, and `time` around it measured 441 user core-minutes. The CI stamps give each phase its start and end:

| Phase | Wall | Budget |
|---|---|---|
| build (`make rtl`, `make layout` of the five blocks, the counter's flow, the core and the macro, `make mim-area`) | 2.4 min | 3 min |
| tests (`make test`, beside the sign-off) | 9.8 min | |
| rows of the macro configuration, the 128-slice version's included | 55.9 min | 65 min |
| planted faults of the macro configuration | 2.3 min | |
| assembled macro's configuration (beside): DRC, LVS, extraction and LEF of nik_core and nikspread, core_levels, its fault | 16.8 min | |
| tile configuration (beside) | 12.1 min | |
| input, ladder, clock and bias configurations (beside) | 3.9, 4.6, 4.1 and 4.5 min | |
| whole `.ci/run` | 60.6 min | 75 min (aim 65) |

The tests and the six other configurations start beside the macro configuration's rows and share the cores with its first round of whole-macro runs. The last of them, the assembled macro's, ended about 41 minutes before the rows did.

`signoff run` ran with its default of one run per core, 8 at once, in the order of the rows, the lock's first. The first round held both macro_tone runs and six macro_dc runs, each macro_dc with its threshold search beside its deck, beside the other configurations' runs. The macro_dc decks' analysis took 986 (ff_cold) to 1,570 s (tt), and the searches 28 to 29 steps in 355 (ff_cold) to 979 s (ss_cold). The project's rows come after the lock's, so the eight core128_levels runs started together about 43 minutes into the rows and took 7.4 to 7.9 minutes each (434 to 466 s of analysis).

Each bench's core-minutes below are its runs' spans, from the run's command file to its last file, each counted at the share of a core that it had: 8 cores over the number of simulation processes running at that instant, with macro_dc's search counted as a process of its own until it ends and the counter's flow as two. They add up to 435 core-minutes, a little less than the 443 core-minutes (user and system) that `time` measured. DRC, LVS, extraction, the LEF check, the planted faults, the build and the tests are not in the count, and took cores from the runs beside them.

| Bench | Runs | Wall per run | Core-minutes |
|---|---|---|---|
| macro_dc | 8 (two seeds at four corners) | 16.6 (ff_cold) to 26.7 min | 169 (120 decks, 49 searches) |
| model | 8 | 7.8 to 9.9 min | 68 |
| core128_levels | 8 (two seeds at four corners) | 7.4 to 7.9 min | 62 |
| macro_tone | 2 (two seeds at tt) | 26.9 and 27.5 min | 32 |
| core_levels (assembled macro's configuration) | 8 (two seeds at four corners) | 10.5 to 12.8 min; the analysis took 495 to 641 s | 28 |
| slice | 256 (64 samples at four corners) | 2 to 4 s | 12 |
| tile_kick | 4, and 4 in the tile's configuration | 1.8 to 2.1 min, and 8.0 to 9.1 min beside the first round | 8 and 10 |
| noise | 4, and 4 each in the input's and the ladder's configurations | 1.0 to 1.3 min, and 2.8 to 4.5 min | 4 and 7 |
| ladder_settle | 8 (16 and 32 tiles at four corners) | 0.8 to 0.9 min | 7 |
| bias_start128 | 4 | 1.4 to 1.6 min | 6 |
| preamp | 32 (8 samples at four corners) | 5 to 15 s | 4 |
| split | 4 | 0.9 min | 4 |
| tile_delay | 4, and 1 in the clock's configuration | 0.8 to 1.0 min, and 4.0 min | 4 and 1 |
| decimator_flow | 1 | 3.3 min on one core | 3 |
| counter_flow | 1 | 1.5 min on two cores | 3 |
| bias_start | 4 | 0.6 to 0.7 min | 2 |
| clock128 | 4 | 0.4 to 0.5 min | 2 |
| bias_loop, bias_loop128 | 4 each, and 4 in the bias's configuration | 4 to 11 s, and 20 to 34 s | 0.7 and 0.7 |
| input_ac, counter_bench, decimator_bench | 4, 1 and 1 | 1 to 7 s | under 0.2 |

Against the clean-clone run of 0aa7b9c (49.5 minutes, 354 core-minutes by the same count), the 128-slice version added 11.1 minutes and 81 core-minutes: core128_levels 62, its model figures about 21 (the model bench went from 47 to 68) and the clock, bias, ladder and decimator benches about 12, while the other benches took a few minutes less than before. The decimator bench's test cases, which simulate eight broken variants, took the tests from 3.5 to 9.8 minutes beside the rows. The rows' 55.9 minutes are within their budget of 65, and the whole run within its 75.

The clean-clone run of d7ae79a, on a machine each of whose cores takes about twice as long a run (core128_levels at tt 904 and 914 s of analysis against 434 to 466 s above), ran for 132.2 minutes and ended with status 1: over the 120-minute limit, and with tile_kick in the tile's configuration and tile_delay in the clock's over their time-outs beside the first round. Every row and fault of the macro configuration passed. The note "CI time on a slower machine" gives the cause and the changes that followed, each timed at tt on that machine: the tests start after `make rtl` at the lowest priority, `make -j` draws the blocks beside the counter's flow, the decimator's rows come first, the model draws its noise in line, the common-noise deck goes straight to gmin stepping, tile_kick, tile_delay, bias_start128 and ladder_settle use KLU, the four whole-core decks take a largest time step of 500 ps, and every configuration doubles its time-outs (`patience = 2`). None of them changes a row, corner, seed, level or cycle count. The clean-clone run of e4f2714, with all of them, passed every configuration as before (tests 502 passed, 0 failed; nikspread SIGNOFF PASS with 49 of 49 rows and 4 of 4 faults) in 128.2 minutes, still over the limit: its rows took 116.2 minutes against 120.3. Since then the rows start once the five blocks that they extract are drawn, which saved no time in the project's CI run of eaae313 (its rows took 115.3 minutes, and it stopped at 120).

Two later changes do the same work with less CPU and change no figure: Verilator builds the real-number model in each run that uses it, about ten times as fast as Icarus once built, and the threshold search starts each step's operating point from the node voltages of one operating point found first, a quarter less time a step (note "CI time on a slower machine"). The clean-clone run of cfb0993 (fresh clone, empty HOME, 8 cores) ended with status 0 in 110.9 minutes, within the 120-minute limit, and `time` measured 852.6 user core-minutes: tests 504 passed, 0 failed; the macro configuration SIGNOFF PASS, its rows in 106.0 minutes with all 49 met and every one of their 350 values equal to the run of e4f2714's, its four faults in 4.8 minutes; bias, clock, input, ladder and tile SIGNOFF PASS; the assembled macro's SIGNOFF OPEN only on its 'tool:' MIM.gR row. On this machine the run is still over the architecture's 75-minute budget, which stands in `signoff/pending` as `ci_run_time`.

## Open items

`signoff/pending` lists what is not met and what is not built yet. Every row of the specification is met. Three budgets miss at a crossing of the corners: the comparator's delay at ss_bcs, the preamplifier's gain at the fast, hot crossing and the slice spread at ff_wcs and ss_cold_low. The clock skew across the 64 slices misses the architecture's 20 ps on the extracted core (47 to 58 ps at ss_hot and ss_cold), from the mismatch of the tiles' leaf drivers. Each row gives its best figure and its attempts. signoff's DRC of the assembled macro counts the core's MIM twice against the chip rule MIM.gR, because it checks the core and the macro side by side in one layout, so that item stands as a 'tool:' row and `make mim-area` checks each cell alone. The 128-slice version's core is not drawn yet, which stands as a row without a colon, and its clock skew across the 128 slices with mismatch misses the 20 ps budget at the slow corners (28 to 39 ps) as the 64-slice core's does. The schematic of nik_clock writes its trunk pMOS as one wide finger, which the kit's model makes about 11 % weaker than the drawn fingers, and the counters' constraints leave the receiving end of the 128-slice version's reset path untimed; both stand as rows. The clean-clone CI run takes 110.9 minutes on this machine, within the 120-minute limit but over the architecture's 75-minute budget, which stands as a row with its attempts.

## Blocks

| Block | File | Contents |
|---|---|---|
| nik_input | analog/nik_input.spice, layout/nik_input.tcl | coupling cap_cmim (72 units of 30 um a side, 97.6 pF), 2 x 50 ohm rppd termination, 2 units of centre-tap decoupling, drawn in Magic Tcl |
| nik_ladder | analog/nik_ladder.spice, layout/nik_ladder.tcl | 30 rppd segments, two binary transmission-gate trees for taps 15 + k and 15 - k, code buffers, 3 cap_cmim units (about 4 pF) on each reference line, drawn in Magic Tcl |
| nik_bias | analog/nik_bias.spice, layout/nik_bias.tcl | replica of 16 slice stacks (32 input devices on the ladder midpoint over 16 tails) that sets the tail gate line, and its decoupling, drawn in Magic Tcl |
| nik_preamp | analog/nik_preamp.spice | input pair and reference pair (0.6 by 0.13 um) summing at shared rhigh loads of about 52 kohm, tails in triode at 7 uA each |
| nik_comparator | analog/nik_comparator.spice | double-tail latch, NOR SR latch, line buffer |
| nik_clkdrv | analog/nik_clkdrv.spice | tile clock driver, CLK and CLKB for four comparators |
| nik_clock | analog/nik_clock.spice, layout/nik_clock.tcl | clock receiver, trunk driver, CLKD delay, drawn in Magic Tcl |
| nik_tile | analog/nik_tile.spice, layout/nik_tile.tcl | four slices (A, B, A, B), one clock driver, 0.55 pF on each reference line, drawn in Magic Tcl |
| nik_array | analog/nik_array.spice | 16 tiles |
| nik_core | analog/nik_core.spice, layout/nik_core.tcl | the analog core: the array, the input network, the ladder, the bias and the clock, drawn whole from the blocks' layouts with the wiring between them |
| nik_core_loads | analog/nik_core_loads.spice, scripts/core_loads.tcl | top-level wiring loads of the core, generated by `make core-loads` from the core's extraction |
| nikspread | analog/nikspread.spice, analog/nikspread_lvs.spice, layout/nikspread.tcl | the macro: the core, its wiring loads and the counter co-simulated through d_cosim; for LVS the core and the counter's routed netlist; drawn with the routed counter strip, supply stripes and pins, and its LEF |
| nik_counter | rtl/nik_counter.sv, flow/counter_flow.tcl, scripts/nik_netlist.tcl | ones counter, input and output registers on CLKD, reset synchroniser, and its OpenROAD flow with sg13g2_stdcell as a strip along the tile row; the flow's Verilog converted to a SPICE netlist of the kit's standard cells for LVS |
| nik_model | model/nik_model.sv, model/nik_model_run.sv | real-number model of the macro around the counter's RTL, and the runner that the benches drive; Verilator builds both in each bench run that uses them |
| trim | trim/nik_trim.tcl | the tester's trim procedure |
| nik_core128 | analog/nik_core128.spice | the 128-slice analog core: two arrays of 16 tiles, the input network, the ladder, the bias and nik_clock128; not drawn yet |
| nik_clock128 | analog/nik_clock128.spice | clock receiver, one trunk driver for each row, CLKD delay |
| nikspread128 | analog/nikspread128.spice, analog/nik_digital128_cosim.spice | the 128-slice macro: the core, each row's wiring loads estimated from the 64-slice core's extraction, and the logic co-simulated through d_cosim |
| nik_decimator | rtl/nik_decimator.sv, rtl/nikspread128_digital.sv, flow/decimator_flow.tcl | the sum of the two counts, the window statistics SUM, SQUARES, MIN and MAX with OUT_TOGGLE, the reset synchroniser of both counters, and its OpenROAD flow; nikspread128_digital holds both counters and the decimator for the co-simulation |

### Drawn blocks

Each drawn block is built by its own Magic Tcl script from the kit's device generators (`make layout`) and signed off alone in a configuration of kind analog, which holds it to zero DRC errors, an LVS match and its rows on its extracted netlist, with the blocks around it schematic (the clock's row with the tile extracted too). The macro configuration extracts all five in every bench that uses them; the Results table says which in each row. The assembled core and the macro, drawn by `layout/nik_core.tcl` and `layout/nikspread.tcl` from the blocks' own GDS, are checked in `signoff/nikspread_macro.toml`. Figures below are from the clean-clone CI run of 0aa7b9c.

| Block | Size | MIM | Configuration | Its row, extracted |
|---|---|---|---|---|
| nik_tile (16 in the macro) | 41.6 by 147.5 um | 737 um2 each, 11,796 um2 in all | signoff/nikspread_tile.toml | tile_kickback |
| nik_input | 607.2 by 262.4 um | 131,400 um2 | signoff/nikspread_input.toml | input_noise, input_corner |
| nik_ladder | 208.1 by 85.4 um | 5,400 um2 | signoff/nikspread_ladder.toml | ladder_noise |
| nik_bias | 74.6 by 29.3 um | 625 um2 | signoff/nikspread_bias.toml | bias_margin |
| nik_clock | 26.5 by 8.6 um | 30 um2 | signoff/nikspread_clock.toml | clock_delay, with the tile extracted too |
| nik_core | 719.6 by 571.8 um | 149,252 um2 | signoff/nikspread_macro.toml | core_resolved, extracted flat |
| nikspread | 732.6 by 630.7 um | 149,252 um2 | signoff/nikspread_macro.toml | none; LVS with the counter's routed netlist, and its LEF |

The macro's MIM is 149,252 um2 in cap_cmim units of at most 30 by 30 um, inside the kit's recommendation of 174,800 um2 for a whole chip (rule MIM.gR), which `make mim-area` checks. `make block-png` renders each block and the macro into `doc/`.

## Ports


| Port | Direction | Function |
|---|---|---|
| INP, INN | analog input | differential input, AC-coupled, 100 ohm differential termination |
| TP, TN | analog, test | slice-side input nodes for DC levels and the trim, left open in operation |
| VREFH, VREFL | analog input | ladder ends, (VREFH + VREFL)/2 = 0.75 V. A difference of 75 mV gives 5 mV of delta per code |
| IBIAS | analog input | bias current sourced into the macro, 112 uA. It sets 7 uA in each preamplifier tail, 1/16 of it, at any input common mode |
| CLK | digital input | 200 MHz sampling clock, 50 +- 5 % duty cycle. The slices sample on its rising edge |
| SPLIT[3:0] | digital input | split code k, delta = k (VREFH - VREFL)/15. Code 0 gives no split |
| RST_N | digital input | counter reset, active low, released through two flip-flops on CLKD |
| COUNT[6:0] | digital output | registered count, 0 to 64. It changes after each rising edge of CLKD |
| CLKD | digital output | counter clock, rising about 0.8 ns after the falling edge of CLK. Capture COUNT on its rising edge |
| VDD, VSS | supply | analog supply and ground |
| VDDD | supply | counter supply, equal to VDD |

The count of the sample taken at a rising edge of CLK appears on COUNT after the second rising edge of CLKD that follows that CLK edge. The first three counts after the release of RST_N are not valid.
