# Nikspread

Nikspread is a hard macro for a processor die that watches AC noise on the core supply grid. It is a 200 MS/s stochastic flash digitizer on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 100 C) and reports a registered count from 0 to 64 every cycle.

Sixty-four slices compare the differential input with a shared reference. Their thresholds are spread by their own device mismatch, so the count follows the input through the summed threshold density. Thirty-two slices see a reference of +delta and thirty-two see -delta. With delta equal to the threshold spread sigma, the summed density is maximally flat around zero, so the count is used without correction. The principle follows Ham, Matsuoka, Wang and Taniguchi, "Design of a 500-MS/s stochastic signal detection circuit using a non-linearity reduction technique in a 65-nm CMOS process", IEICE Electronics Express 8(6), 2011 (Sections 2 and 3).

## Block diagram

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

Every figure below is from one `.ci/run` on a clean clone of commit 576aec3 on 2026-12-23, with the shared lock beside it and an empty HOME. It ran `signoff run` on both configurations, passed the lock check in each and ended with exit status 0. The four-slice tile is the netlist that signoff extracts from its drawn layout (capacitance only) in every bench that uses the tile: macro_dc, macro_tone, tile_delay, tile_kick and noise. The slice and preamp benches simulate one slice as schematic, with the capacitance that the extraction finds on each of its nets put beside it. The bias, ladder, input network and clock are schematic. Mismatch rows use the fixed seeds of the sign-off configuration.

The macro configuration ends SIGNOFF OPEN, which is not a sign-off: every row in the table is met, and only the rows of parts not built yet stand open, each in `signoff/pending`. The tile configuration ends SIGNOFF PASS.

| Row | Limit | Result | Corners | Bench |
|---|---|---|---|---|
| slice_sigma | 25 to 60 mV | 32.4 (ss_cold) to 43.0 mV | all four, 64 samples each | slice |
| macro_monotonic | smallest rise at least 0 counts | 1 count (ss_hot, seed 1) to 2.4 counts | all four, two seeds | macro_dc |
| macro_resolved | 0 slice-cycles | 0 in every run | all four, two seeds | macro_dc |
| tone_amplitude | 18 to 36 counts | 27.3 and 30.2 counts | tt, two seeds | macro_tone |
| tone_residual | at most 6 counts | 1.63 and 2.68 counts | tt, two seeds | macro_tone |
| analog_power | at most 20 mW | 3.00 mW | tt, two seeds | macro_tone |
| clock_to_output | at most 2.0 ns at ss_hot | 1.18 ns | ss_hot | tile_delay |
| kickback | at most 2 mV (stretch 1 mV) | 0.11 to 0.29 mV (ff_cold) | all four | tile_kick |
| tile_kickback | at most 2 mV, tile alone | met at all four corners (`signoff/nikspread_tile.toml`, SIGNOFF PASS) | all four | tile_kick |
| common_noise | at most 200 uV rms | 41.1 to 48.1 uV rms, estimate from .noise | all four | noise |
| preamp_bandwidth | at least 300 MHz | 369 (ss_cold) to 496 MHz | all four, 8 samples | preamp |
| preamp_gain | 1.5 to 3 | 1.75 (ff_cold) to 2.73 (ss_cold) | all four, 8 samples | preamp |
| preamp_current_cm | at most 10 % | 5.7 % (ss_cold) | all four, 8 samples | preamp |
| preamp_gain_cm | at most 10 % | 5.2 % (ss_cold) | all four, 8 samples | preamp |
| preamp_ratio_cm | at most 5 % | 3.7 % (ss_cold) | all four, 8 samples | preamp |
| bias_phase_margin | at least 60 deg | 87.8 to 88.2 deg | all four | bias_loop |
| bias_loop_gain | at least 26 dB | 39.6 to 44.9 dB | all four | bias_loop |
| bias_start_ibias | at most 2000 ns | 993 to 995 ns | all four | bias_start |
| bias_start_supply | at most 2000 ns | 876 to 938 ns | all four | bias_start |
| bias_start_final | at most 1 % | under 0.0001 % | all four | bias_start |
| tile_toggle | at most 2.0 ns | 0.46 to 1.18 ns (ss_hot) | all four | tile_delay |

The drawn tile passes DRC with no error and matches its schematic in LVS (138 devices, 12 ports). It measures 41.6 by 147.5 um. Both planted faults are caught: `bias_half_replica` fails `preamp_gain_cm`, and `tile_reference_swap` fails the tile's LVS.

In one of the 2,560 operating points of the slice bench (ss_cold, sample 8, one bisection step) ngspice converged only through its transient fallback, which signoff notes. The bench's repeated first point moved by under 1 uV in that sample, so the mismatch draw and the preamplifier's operating point held there.

The benches print further figures that have no row:

| Figure | Bench | Result |
|---|---|---|
| setup margin of D at the counter's input register | macro_dc | 1.39 ns (ss_hot, seed 2) to 2.19 ns |

Rows not listed here (the model's agreement, SFDR and third-harmonic reduction, the counter's bench, reset test and flow) are not built yet and stand in `signoff/pending`, with the other open items. Each block's shortest bench was also run at four crossings of the corners (slow and cold at 1.08 V, fast and hot at 1.08 V, slow transistors with low-corner passives, fast transistors with high-corner passives). The page "Crossings of the corners" tabulates them.

![Drawn tile](doc/nik_tile.png)

## Running it

You need `signoff`, the project's sign-off tool, on your PATH, with ngspice 45 (with d_cosim), Icarus Verilog, Magic 8.3, KLayout's Python module (`$PYTHON_EXE`), Tcl 8.6 and GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` its last line is SIGNOFF OPEN, which is not a sign-off.

Run the whole macro at typical (the main job, two mismatch seeds each of `macro_tone` and `macro_dc`):

```
make macro
```

Run the tests of the measurement script, which `.ci/run` also calls:

```
make test
```

Draw the tile from its script into `build/layout/nik_tile.gds`, and render its picture:

```
make layout
make tile-png
```

The slice and preamp benches carry the wiring that the tile's extraction finds on slice 0's nets, in `bench/nik_slice_loads.spice`. After you change the layout, extract the tile and write that file again:

```
make slice-loads
```

`make signoff` draws the tile, runs every bench at every corner and judges each row in both configurations: `signoff/nikspread.toml` for the macro and `signoff/nikspread_tile.toml` for the drawn tile alone (DRC, LVS and its kickback row). `.ci/run` does the same after the tests and prints `signoff/pending`. `make -j3 crossings` runs each block's shortest bench at the crossings of the corners, outside CI.

## CPU time

Each bench's runs were timed in the same `.ci/run`, on eight cores with one core for each run, from the start of ngspice to the end of its log (and of the post script, where there is one). The whole `.ci/run` took 53 minutes of wall time on 8 cores (`nproc` printed 8), against an aim of about 60. An earlier run of the same benches on the same machine, with other work beside it, took 62 minutes. The two macro decks take three quarters of the CPU time. The slice bench ran first (10 minutes), then the eight macro_dc runs filled the cores for 21 minutes, and the two macro_tone runs, which started as macro_dc ended, took the last 22 minutes with six cores idle once the short benches were done. The tile configuration then took 2 minutes.

| Bench | Runs | Time per run | Total |
|---|---|---|---|
| macro_dc | 8 (two seeds at four corners) | 19.0 to 21.1 min | 165 min |
| macro_tone | 2 (two seeds at tt) | 20.4 min each | 41 min |
| slice | 256 (64 samples at four corners) | 16 to 23 s, median 18 s | 78 min |
| tile_kick | 4, and 4 more on the tile alone | 86 to 101 s | 13 min |
| preamp | 32 (8 samples at four corners) | 4 to 7 s | 3 min |
| noise | 4 | 30 to 56 s | 3 min |
| bias_start | 4 | 39 to 40 s | 3 min |
| tile_delay | 4 | 35 to 40 s | 3 min |
| bias_loop | 4 | 3 to 7 s | under 0.5 min |

## Open items

`signoff/pending` lists every row that is not built, and every part of the macro that does not exist yet: the real-number model with its threshold deck, the trim, the counter's bench and OpenROAD flow, the datasheet and two of the four planted faults. It also lists three budgets that miss at a crossing of the corners: the comparator's delay at ss_bcs, the preamplifier's gain at the fast, hot crossing and the slice spread at ff_wcs and ss_cold_low.

## Blocks

| Block | File | Contents |
|---|---|---|
| nik_input | analog/nik_input.spice | coupling cap_cmim (4 x 50 pF a side), 2 x 50 ohm rppd termination, 22 pF centre-tap decoupling |
| nik_ladder | analog/nik_ladder.spice | 30 rppd segments, two binary transmission-gate trees for taps 15 + k and 15 - k, code buffers, 4 pF on each reference line |
| nik_bias | analog/nik_bias.spice | replica of 16 slice stacks (32 input devices on the ladder midpoint over 16 tails) that sets the tail gate line, and its decoupling |
| nik_preamp | analog/nik_preamp.spice | input pair and reference pair (0.6 by 0.13 um) summing at shared rhigh loads of about 52 kohm, tails in triode at 7 uA each |
| nik_comparator | analog/nik_comparator.spice | double-tail latch, NOR SR latch, line buffer |
| nik_clkdrv | analog/nik_clkdrv.spice | tile clock driver, CLK and CLKB for four comparators |
| nik_clock | analog/nik_clock.spice | clock receiver, trunk driver, CLKD delay |
| nik_tile | analog/nik_tile.spice, layout/nik_tile.tcl | four slices (A, B, A, B), one clock driver, 0.55 pF on each reference line, drawn in Magic Tcl |
| nik_array | analog/nik_array.spice | 16 tiles |
| nikspread | analog/nikspread.spice | the macro, with the counter co-simulated through d_cosim |
| nik_counter | rtl/nik_counter.sv | ones counter, input and output registers on CLKD, reset synchroniser |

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
