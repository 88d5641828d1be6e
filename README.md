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

Every figure below is from one `.ci/run` on a clean clone of commit d674eaf on 2026-12-23, which ran `signoff run` on both configurations. The four-slice tile is the netlist that signoff extracts from its drawn layout (capacitance only) in every bench that uses the tile: macro_dc, macro_tone, tile_delay, tile_kick and noise. The slice and preamp benches simulate one slice as schematic, with the capacitance that the extraction finds on each of its nets put beside it. The bias, ladder, input network and clock are schematic. Mismatch rows use the fixed seeds of the sign-off configuration.

That run does not sign off. Two rows fail: `macro_resolved` at ss_cold, where one slice whose threshold lies at a DC level stays unresolved for 9 slice-cycles in seed 2, and the project's own row `preamp_ratio_cm` at ss_cold. The later commit that doubles the comparator's input pair was run only at single benches, as the table says.

| Row | Limit | Result | Corners | Bench |
|---|---|---|---|---|
| slice_sigma | 25 to 60 mV | 45.4 to 56.2 mV (ff_cold) | all four, 64 samples each | slice |
| macro_monotonic | smallest rise at least 0 counts | 2 counts (ss_hot, seed 1) to 5 counts | all four, two seeds | macro_dc |
| macro_resolved | 0 slice-cycles | 0 in seven runs, **9 at ss_cold, seed 2 (unmet)** | all four, two seeds | macro_dc |
| tone_amplitude | 18 to 36 counts | 26.9 and 27.5 counts | tt, two seeds | macro_tone |
| tone_residual | at most 6 counts | 1.67 and 2.10 counts | tt, two seeds | macro_tone |
| analog_power | at most 20 mW | 2.92 mW | tt, two seeds | macro_tone |
| clock_to_output | at most 2.0 ns at ss_hot | 1.18 ns | ss_hot | tile_delay |
| kickback | at most 2 mV (stretch 1 mV) | 0.10 to 0.28 mV | all four | tile_kick |
| tile_kickback | at most 2 mV, tile alone | met at all four corners (`signoff/nikspread_tile.toml`, SIGNOFF PASS) | all four | tile_kick |
| common_noise | at most 200 uV rms | 41.1 to 48.2 uV rms, estimate from .noise | all four | noise |
| preamp_bandwidth | at least 300 MHz | 464 to 669 MHz | all four, 8 samples | preamp |
| preamp_gain | 1.5 to 3 | 1.54 (ff_cold) to 2.41 | all four, 8 samples | preamp |
| preamp_current_cm | at most 10 % | 9.9 % (ss_cold) | all four, 8 samples | preamp |
| preamp_gain_cm | at most 10 % | 7.2 % (ss_cold) | all four, 8 samples | preamp |
| preamp_ratio_cm | at most 5 % | **8.4 % at ss_cold, 4 of 8 samples over (unmet)** | all four, 8 samples | preamp |
| bias_phase_margin | at least 60 deg | 88.1 to 90.1 deg | all four | bias_loop |
| bias_loop_gain | at least 26 dB | 29.4 to 41.2 dB | all four | bias_loop |
| bias_start_ibias | at most 2000 ns | 993 to 997 ns | all four | bias_start |
| bias_start_supply | at most 2000 ns | 875 to 964 ns | all four | bias_start |
| bias_start_final | at most 1 % | under 0.0001 % | all four | bias_start |
| tile_toggle | at most 2.0 ns | 0.46 to 1.31 ns (ss_cold) | all four | tile_delay |

The drawn tile passes DRC with no error and matches its schematic in LVS (138 devices, 12 ports). It measures 41.6 by 147.5 um and carries 499 fF of extracted wiring. Both planted faults are caught: `bias_half_replica` fails `preamp_gain_cm`, and `tile_reference_swap` fails the tile's LVS.

After that run the comparator's input pair was doubled to 2 um (the note on unresolved slices at ss_cold gives the reason). With it the extracted tile gave 1.20 ns at ss_cold, 1.19 ns at ss_hot, 0.72 ns at tt and 0.46 ns at ff_cold in tile_delay, the preamp bench at ss_cold still missed `preamp_ratio_cm` with 8.4 %, and macro_dc at ss_cold, rerun with both seeds, gave no unresolved slice-cycle and a setup margin of 1.05 to 1.28 ns. The whole of CI was not rerun on that commit, so the other corners of macro_dc are not yet shown with the wider pair.

The benches print further figures that have no row:

| Figure | Bench | Result |
|---|---|---|
| setup margin of D at the counter's input register | macro_dc | 0.94 ns (ss_hot, seed 2) to 2.16 ns |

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

Each bench's runs were timed in the same `.ci/run`, on eight cores with one core for each run, from the start of ngspice to the end of its log (and of the post script, where there is one). The whole `.ci/run` took 66 minutes of wall time on 8 cores (`nproc` printed 8), against an aim of about 60. The two macro decks take three quarters of the CPU time, and the extracted tile made each of them about 60 % slower than on the schematic. macro_dc now settles each level for one cycle instead of three, and the slice bench bisects 9 times instead of 12, which kept the run near the aim.

| Bench | Runs | Time per run | Total |
|---|---|---|---|
| macro_dc | 8 (two seeds at four corners) | 22.6 to 26.2 min | 197 min |
| macro_tone | 2 (two seeds at tt) | 28.8 and 29.4 min | 58 min |
| slice | 256 (64 samples at four corners) | 17 to 27 s, median 20 s | 86 min |
| tile_kick | 4, and 4 more on the tile alone | 106 to 185 s | 19 min |
| preamp | 32 (8 samples at four corners) | 6 to 12 s | 4 min |
| noise | 4 | 46 to 93 s | 4 min |
| bias_start | 4 | 52 to 60 s | 4 min |
| tile_delay | 4 | 47 to 64 s | 4 min |
| bias_loop | 4 | 2 to 5 s | under 0.5 min |

## Open items

`signoff/pending` lists every row that is not built, and every part of the macro that does not exist yet: the real-number model with its threshold deck, the trim, the counter's bench and OpenROAD flow, the datasheet and two of the four planted faults. It also lists three budgets that miss at a crossing of the corners: the comparator's delay at ss_bcs, the preamplifier's gain at the fast, hot crossing and the slice spread at ff_wcs and ss_cold_low.

## Blocks

| Block | File | Contents |
|---|---|---|
| nik_input | analog/nik_input.spice | coupling cap_cmim (4 x 50 pF a side), 2 x 50 ohm rppd termination, 22 pF centre-tap decoupling |
| nik_ladder | analog/nik_ladder.spice | 30 rppd segments, two binary transmission-gate trees for taps 15 + k and 15 - k, code buffers, 4 pF on each reference line |
| nik_bias | analog/nik_bias.spice | replica of 16 slice stacks (32 input devices on the ladder midpoint over 16 tails) that sets the tail gate line, and its decoupling |
| nik_preamp | analog/nik_preamp.spice | input pair and reference pair summing at shared rhigh loads of about 57 kohm, tails in triode at 7 uA each |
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
