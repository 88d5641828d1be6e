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

Every figure below is from the schematic (transistors with estimated wire loads, no layout extracted yet), made by one `signoff run signoff/nikspread.toml` on 2026-12-22 of the sources as committed with this table. Mismatch rows use the fixed seeds of the sign-off configuration.

| Row | Specification | Result | Corners | Bench |
|---|---|---|---|---|
| slice_sigma | 25 to 60 mV | 44.9 mV (ss_cold) to 51.5 mV (ff_cold) | all four, 64 samples each | slice |
| macro_monotonic | smallest rise at least 0 counts | 2 counts (ss_hot, seed 1) to 7 counts | all four, two seeds | macro_dc |
| macro_resolved | 0 slice-cycles | 0 in every run | all four, two seeds | macro_dc |
| tone_amplitude | 18 to 36 counts | 22.2 and 25.4 counts | tt, two seeds | macro_tone |
| tone_residual | at most 6 counts | 1.53 and 1.56 counts | tt, two seeds | macro_tone |
| analog_power | at most 20 mW | 1.34 mW | tt, two seeds | macro_tone |
| clock_to_output | at most 2.0 ns at ss_hot | 0.864 ns | ss_hot | tile_delay |
| kickback | at most 2 mV (stretch 1 mV) | 0.009 to 0.013 mV | all four | tile_kick |
| common_noise | at most 200 uV rms | 42.2 to 49.5 uV rms, estimate from .noise | all four | noise |

The specification sets clock_to_output, kickback and common_noise on the extracted tile. The tile is not drawn yet, so these three figures are from its schematic.

The benches print further figures that have no row:

| Figure | Bench | Result |
|---|---|---|
| setup margin of D at the counter's input register | macro_dc | 1.11 ns (ss_cold, seed 2) to 2.47 ns |
| preamplifier tail headroom, all gates at 0.69 V, budget at least 50 mV | slice | 10.5 to 57.3 mV at tt, -40.9 to 3.5 mV at ss_hot, -47.6 to -5.3 mV at ss_cold, 67.8 to 115.4 mV at ff_cold (unmet, listed) |
| mean slice threshold | slice | -11.4 to -9.8 mV over the four corners |

Rows not listed here (the model's agreement, SFDR and third-harmonic reduction, the counter's bench, reset test and flow) are not built yet and stand in `signoff/pending`, with the other open items.

## Running it

You need `signoff`, the project's sign-off tool, on your PATH, with ngspice 45 (with d_cosim), Icarus Verilog, Tcl 8.6 and GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` its last line is SIGNOFF OPEN, which is not a sign-off.

Run the whole macro at typical (the main job, two mismatch seeds each of `macro_tone` and `macro_dc`):

```
make macro
```

Run the tests of the measurement script, which `.ci/run` also calls:

```
make test
```

`make signoff` runs every bench at every corner and judges each row, and `.ci/run` does the same after the tests and prints `signoff/pending`.

## CPU time

Each bench's runs were timed in the same sign-off run, eight runs at a time on eight cores with one core each, from the start of ngspice to the end of its log. The plan's budget for one run on one core is 10 minutes for a whole-macro deck and 15 seconds for a slice sample.

| Bench | Runs | Time per run | Total |
|---|---|---|---|
| slice | 256 (64 samples at four corners) | 17 to 28 s, median 20 s | 86 min |
| macro_dc | 8 (two seeds at four corners) | 18.2 to 21.7 min | 157 min |
| macro_tone | 2 (two seeds at tt) | 14.9 to 15.4 min | 30 min |
| tile_delay | 1 (ss_hot) | 33 s | 0.6 min |
| tile_kick | 4 | 79 to 102 s | 6 min |
| noise | 4 | under 1 s | under 0.1 min |

The whole run took 45 minutes of wall time. Both whole-macro decks and the slice sample are over their budgets. The whole-macro decks run at reltol=1e-3, because at 1e-4 they did not finish within 30 minutes.

## Open items

`signoff/pending` lists every row that is not met or not built, and every part of the macro that does not exist yet: the real-number model with its threshold deck, the trim, the counter's bench and OpenROAD flow, the drawn tile, the datasheet, the crossing runs and the four planted faults. The preamplifier's tail headroom at ss, 1.08 V, 0 C and its bandwidth at ss_cold (299 MHz against 300 MHz) are below their budgets and are listed there too.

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
