# Nikspread datasheet

Nikspread is a hard macro that digitizes AC noise on a processor's core supply grid at 200 MS/s. It is built on IHP SG13G2 with sg13_lv devices. Sixty-four slices, each a preamplifier, a double-tail comparator and a NOR SR latch, compare the AC-coupled differential input with a shared reference. Their thresholds are spread by their own device mismatch, so the number of slices that decide high follows the input through the summed threshold density. That number is registered every cycle as COUNT, from 0 to 64.

Half of the slices (group A) see a reference of +delta and half (group B) see -delta. With delta equal to the threshold spread sigma, the summed density is maximally flat around zero, so the count is used without correction. You set delta with the 4-bit SPLIT code, which the production trim chooses once for each die.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD, VDDD (VDDD = VDD) | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | 0 | 27 | 100 | C |
| CLK frequency | | 200 | | MHz |
| CLK duty cycle | 45 | 50 | 55 | % |
| IBIAS, sourced into the macro | | 112 | | uA |
| (VREFH + VREFL) / 2 | | 0.75 | | V |
| VREFH - VREFL | | 75 | | mV |
| Input source impedance, each side of INP and INN | | 50 | | ohm |

## Ports

| Port | Direction | Function |
|---|---|---|
| INP, INN | analog input | differential input, AC-coupled through 97.6 pF a side (72 MIM units), 100 ohm differential termination to the ladder midpoint |
| TP, TN | analog, test | slice-side input nodes for DC levels and the trim, left open in operation |
| VREFH, VREFL | analog input | ladder ends. A difference of 75 mV gives 5 mV of delta per code |
| IBIAS | analog input | bias current, 112 uA. Each preamplifier tail carries 1/16 of it at any input common mode |
| CLK | digital input | sampling clock. The slices sample on its rising edge |
| SPLIT[3:0] | digital input | split code k, delta = k (VREFH - VREFL) / 15. Code 0 gives no split |
| RST_N | digital input | counter reset, active low, asserted asynchronously and released through two flip-flops on CLKD |
| COUNT[6:0] | digital output | registered count, 0 to 64. It changes after each rising edge of CLKD |
| CLKD | digital output | counter clock, rising about 0.8 ns after the falling edge of CLK. Capture COUNT on its rising edge |
| VDD, VSS | supply | analog supply and ground |
| VDDD | supply | counter supply |

The count of the sample taken at a rising edge of CLK appears on COUNT after the second rising edge of CLKD that follows it. The first three counts after RST_N is released are not valid, nor are the counts after power-up until the tail bias and the reference lines have settled. After a change of SPLIT, counts are not valid for 3 us while the reference lines settle.

The counter's flow constrains COUNT against CLKD at the processor's side with a maximum output delay of 1.5 ns (its setup and wiring) and a minimum of -0.1 ns (COUNT holds for 0.1 ns after CLKD rises).

## Trim

The split code is set once for each die by the tester's procedure `nik::trim::run` in `trim/nik_trim.tcl`. You pass it three commands: one that drives a list of DC levels on TP and TN and returns the mean count at each, one that sets SPLIT, and one that waits. Each level is V(TP) - V(TN) at the pins, centred on (VREFH + VREFL)/2. The termination loads each pin with 50 ohm to the ladder midpoint, so a tester that drives the pins through R ohm a side must sense at the pins or scale its levels by 1 + R/50. At code zero it steps the level from -250 to +250 mV in 2 mV steps, finds the levels where the mean count crosses 16, 50 and 84 % of 64, estimates sigma as half the distance between the 16 and 84 % levels and sets the code nearest to sigma over 5 mV. It waits 3 us after each code change, which covers the reference's settling after the full step from code 0 to 15 (rows ladder_settle and ladder128_settle). The 50 % level is the die's offset, which the trim reports and does not correct. It stops with an error when the count never reaches 84 % or never falls below 16 % within the range.

```
source trim/nik_trim.tcl
set result [nik::trim::run tester_measure tester_set_split tester_wait]
puts "code [dict get $result code], sigma [dict get $result sigma] V, offset [dict get $result offset] V"
```

## Performance

Every figure is from the clean-clone `.ci/run` of commit 86e9f3f on 2026-12-25, with `signoff run` on `signoff/nikspread.toml`, the five block configurations and the assembled macro's. Corners are tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 100 C, resistors and capacitors wcs), ss_cold (ss, 1.08 V, 0 C, wcs) and ff_cold (ff, 1.32 V, 0 C, bcs). Seeds are the fixed mismatch samples of the sign-off configuration. The last column says what each row simulates: "all extracted" is the macro with the 16 tiles, the input network, the ladder, the tail bias and the clock each as extracted from its layout (capacitance only); a schematic slice carries the capacitance that the tile's extraction finds on its nets.

| Row | Limit | Result | Worst corner | Corners and seeds | From |
|---|---|---|---|---|---|
| Slice threshold sigma | 25 to 60 mV | 32.4 to 43.6 mV | ss_cold | four corners, 64 seeds each | schematic slice, extracted bias |
| Mean count monotonic, eight DC levels over +-120 mV | smallest rise at least 0 | 1.0 to 2.5 counts | ss_hot, ss_cold | four corners, 2 seeds | all extracted |
| Unresolved slices at the counter | 0 | 0 | | four corners, 2 seeds | all extracted |
| Unresolved slices at the counter, four DC levels over +-150 mV | 0 | 0 | | four corners, 2 seeds | the assembled core extracted flat |
| Model agreement, mean counts at the eight levels | at most 2 counts | 0.0 to 1.5 counts | tt | four corners, 2 seeds | model and all extracted |
| Fundamental of an AC-coupled tone at 2 sigma, code 8 | 18 to 36 counts | 25.9 and 29.1 counts | | tt, 2 seeds | all extracted |
| Residual about the fitted sine | at most 6 counts | 1.46 and 2.72 counts | | tt, 2 seeds | all extracted |
| Analog power at 200 MS/s | at most 20 mW | 2.95 mW | | tt, 2 seeds | all extracted |
| SFDR, tone at 2 sigma, trimmed, median of 20 sets | at least 18 dB (stretch 24 dB) | 23.9 to 24.8 dB | ss_hot | four corners, 2 seeds | model, from all extracted and one schematic slice |
| Third harmonic at code zero less trimmed, median of 20 sets | at least 6 dB | 7.19 to 9.45 dB | ff_cold | four corners, 2 seeds | model, as SFDR |
| Clock to latch output at 5 mV overdrive | at most 2.0 ns | 1.18 ns | ss_hot | ss_hot | extracted tile, ladder, bias and clock |
| Clock to output, every slice toggling | at most 2.0 ns | 0.46 to 1.18 ns | ss_hot | four corners | extracted tile, ladder, bias and clock |
| Kickback on a reference tap at the sampling instant | at most 2 mV (stretch 1 mV) | 0.11 to 0.29 mV | ff_cold | four corners | extracted tile, ladder, bias and clock |
| Common noise, 1 kHz to 1 GHz | at most 200 uV rms | 41.1 to 48.1 uV rms | ss_hot | four corners | all extracted, estimate from .noise |
| Counter bench failures | 0 | 0 | | one run | RTL around the model |
| Counter outputs unknown after reset | 0 | 0 | | one run | RTL around the model |
| Counter setup slack at 200 MHz, 5 % derate | at least 0 ns | 0.108 ns | slow Liberty corner | one run | routed counter |
| Counter hold slack, 5 % derate | at least 0 ns | 0.109 ns | fast Liberty corner | one run | routed counter |
| Counter routing and antenna violations | 0 | 0 | | one run | routed counter |
| Preamplifier bandwidth | at least 300 MHz | 368 to 495 MHz | ss_cold | four corners, 8 seeds | schematic slice, extracted bias and ladder |
| Preamplifier gain | 1.5 to 3 | 1.75 to 2.73 | ff_cold, ss_cold | four corners, 8 seeds | schematic slice, extracted bias and ladder |
| Pair current over 0.75 V +- 60 mV of common mode | at most 10 % | 7.2 % | ss_cold | four corners, 8 seeds | schematic slice, extracted bias and ladder |
| Pair gain over the same common mode | at most 10 % | 5.8 % | ss_cold | four corners, 8 seeds | schematic slice, extracted bias and ladder |
| Reference-to-input gain ratio over the same common mode | at most 5 % | 3.7 % | ss_cold | four corners, 8 seeds | schematic slice, extracted bias and ladder |
| Tail-bias loop phase margin | at least 60 deg | 87.8 to 88.2 deg | ss_cold | four corners | extracted bias and ladder, 64 schematic preamplifiers |
| Tail-bias loop gain | at least 26 dB | 39.6 to 44.9 dB | ff_cold | four corners | extracted bias and ladder, 64 schematic preamplifiers |
| Tail current settled after IBIAS ramps from zero | at most 2000 ns | 993 to 995 ns | ss_hot | four corners | extracted bias and ladder, 64 schematic preamplifiers |
| Tail current settled after the supply ramps from zero | at most 2000 ns | 876 to 938 ns | ss_hot | four corners | extracted bias and ladder, 64 schematic preamplifiers |
| Tail current after start-up against the operating point | at most 1 % | under 0.0001 % | | four corners | extracted bias and ladder, 64 schematic preamplifiers |
| Third harmonic at code zero less trimmed, 20 sets drawn at 42 mV, ladder split at each code | at least 6 dB | 7.83 to 7.87 dB | ff_cold | four corners | extracted ladder and model |

In the whole-macro DC runs the decision lines reach the counter's input register 0.70 ns (ss_cold, seed 1) to 2.14 ns before its clock edge. The 0.70 ns comes from one slice at one level, 2.5 mV from its threshold, that resolves 2.7 ns after the clock; every other line leaves at least 1.21 ns. On the extracted core the margin is 1.155 ns or more at ss_hot (section "Assembled macro"). The routed counter's inputs keep 0.56 ns of setup slack at its slow corner with D at its constrained 4.0 ns, so a D up to 0.30 ns later still meets setup.

### Ladder split

The split between VRP and VRN at every code, from the operating points of the extracted ladder that the model bench takes at each corner and seed (the model uses these values). Each entry is the split at seed 1, with its difference from k x 5 mV; seed 2 lies within 0.08 mV of seed 1 at every code and corner.

| Code k | k x 5 mV | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 0 | 0 | 0.00 (+0.00) | 0.00 (+0.00) | 0.00 (+0.00) | 0.00 (+0.00) |
| 1 | 5 | 4.90 (-0.10) | 4.91 (-0.09) | 4.91 (-0.09) | 4.90 (-0.10) |
| 2 | 10 | 9.85 (-0.15) | 9.86 (-0.14) | 9.86 (-0.14) | 9.85 (-0.15) |
| 3 | 15 | 14.81 (-0.19) | 14.82 (-0.18) | 14.82 (-0.18) | 14.80 (-0.20) |
| 4 | 20 | 19.82 (-0.18) | 19.83 (-0.17) | 19.83 (-0.17) | 19.80 (-0.20) |
| 5 | 25 | 24.76 (-0.24) | 24.78 (-0.22) | 24.78 (-0.22) | 24.74 (-0.26) |
| 6 | 30 | 29.69 (-0.31) | 29.70 (-0.30) | 29.71 (-0.29) | 29.67 (-0.33) |
| 7 | 35 | 34.66 (-0.34) | 34.68 (-0.32) | 34.68 (-0.32) | 34.63 (-0.37) |
| 8 | 40 | 39.65 (-0.35) | 39.67 (-0.33) | 39.68 (-0.32) | 39.62 (-0.38) |
| 9 | 45 | 44.60 (-0.40) | 44.63 (-0.37) | 44.63 (-0.37) | 44.56 (-0.44) |
| 10 | 50 | 49.54 (-0.46) | 49.58 (-0.42) | 49.58 (-0.42) | 49.51 (-0.49) |
| 11 | 55 | 54.50 (-0.50) | 54.54 (-0.46) | 54.54 (-0.46) | 54.46 (-0.54) |
| 12 | 60 | 59.43 (-0.57) | 59.47 (-0.53) | 59.48 (-0.52) | 59.39 (-0.61) |
| 13 | 65 | 64.36 (-0.64) | 64.39 (-0.61) | 64.40 (-0.60) | 64.31 (-0.69) |
| 14 | 70 | 69.31 (-0.69) | 69.35 (-0.65) | 69.35 (-0.65) | 69.25 (-0.75) |
| 15 | 75 | 74.26 (-0.74) | 74.31 (-0.69) | 74.32 (-0.68) | 74.21 (-0.79) |

The split falls short of k x 5 mV by 1 % at every code. That is the bench's 10 ohm source resistance on each reference pin: the ladder draws about 37 uA, so 0.37 mV drops on each side and the ladder's ends see 74.26 mV at tt instead of 75. Against k/15 of the voltage across the ladder's ends the split at every code, corner and seed lies within 0.06 mV. Over the corners and seeds a code's split moves by at most 0.13 mV.

### Count's gain

The count's gain at zero input, at the code that the trim sets, over the 20 threshold sets that the model bench draws at each corner and seed: the least-squares slope of the mean count (16 cycles a level) on nine DC levels evenly from -sigma/2 to +sigma/2, with the measured sigma, the split at each code, the slice noise and the common noise of that run. The spread is the standard deviation over the 20 sets, relative to their mean.

| Corner, seed | Sigma at code zero | Median gain | Least and greatest | Spread over the sets |
|---|---|---|---|---|
| tt, 1 | 31.2 mV | 0.49 counts/mV | 0.23 to 0.79 | 29 % |
| tt, 2 | 35.1 mV | 0.45 counts/mV | 0.20 to 0.82 | 30 % |
| ss_hot, 1 | 29.9 mV | 0.50 counts/mV | 0.25 to 0.99 | 32 % |
| ss_hot, 2 | 33.8 mV | 0.45 counts/mV | 0.22 to 0.81 | 29 % |
| ss_cold, 1 | 27.1 mV | 0.55 counts/mV | 0.26 to 0.98 | 27 % |
| ss_cold, 2 | 31.8 mV | 0.47 counts/mV | 0.23 to 0.81 | 29 % |
| ff_cold, 1 | 42.6 mV | 0.37 counts/mV | 0.18 to 0.65 | 30 % |
| ff_cold, 2 | 43.0 mV | 0.36 counts/mV | 0.17 to 0.68 | 31 % |

With the split at sigma the summed threshold density at zero is about 64 x 0.24 / sigma, 0.49 counts/mV at sigma = 31 mV, which the medians follow. The sets spread by about 30 % because the window of +-sigma/2 holds only about 15 of the 64 thresholds, so where they fall in one die sets its gain there.

## Drawn blocks

Every block of the macro is drawn in Magic Tcl from the kit's generators and signed off alone, each with zero DRC errors and an LVS match, in the clean-clone `.ci/run` of 86e9f3f on 2026-12-25. The assembled core and the macro are checked together in the macro's own configuration, which ends SIGNOFF OPEN. Both match in LVS and the macro's LEF passes its check. DRC finds nothing but the chip rule MIM.gR, which signoff reads for both cells at once (section "Open items"). In its own configuration a block's row is simulated on its extracted netlist with the blocks around it schematic (the clock's row with the tile extracted too). In the macro's rows above all five are extracted.

| Block | Size | MIM | LVS | Row on the extracted block | Result |
|---|---|---|---|---|---|
| nik_tile | 41.6 by 147.5 um | 737 um2 | 138 devices | tile_kickback, at most 2 mV | 0.11 to 0.29 mV (ff_cold) |
| nik_input | 607.2 by 262.4 um | 131,400 um2 | 148 devices | input_noise, at most 200 uV rms | 42.2 to 49.4 uV (ss_hot) |
| nik_ladder | 208.1 by 85.4 um | 5,400 um2 | 172 devices | ladder_noise, at most 200 uV rms | 42.2 to 49.4 uV (ss_hot) |
| nik_bias | 74.6 by 29.3 um | 625 um2 | 49 devices | bias_margin, at least 60 deg | 87.8 (ss_cold) to 88.2 deg |
| nik_clock | 26.5 by 8.6 um | 30 um2 | 10 devices | clock_delay at ss_hot, at most 2.0 ns | 1.18 ns |
| nik_core, the assembled core | 719.6 by 571.8 um | 149,252 um2 | 2,587 devices | core_resolved, at most 0 slice-cycles, flat extraction | 0 at every corner, both seeds |
| nikspread, the macro | 732.6 by 630.7 um | 149,252 um2 | 10,203 devices, the counter's cells included | none of its own; its LEF is checked | |

The macro holds 16 tiles, so its MIM is 149,251 um2, inside the kit's recommendation of 174,800 um2 for a whole chip (rule MIM.gR). Every cap_cmim is a unit of at most 30 by 30 um.

The input's high-pass corner, from an AC run of the extracted input network with a 50 ohm source a side and the centre tap held through 510 ohm (bench `input_ac`, row input_corner, at most 20 MHz):

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| High-pass corner | 16.2 MHz | 14.1 MHz | 14.2 MHz | 18.8 MHz |

The ladder's split at every code and the count's gain are under Performance.

## Assembled macro

The macro is one hard cell, `nikspread`, 732.6 by 630.7 um (0.462 mm2), drawn by `layout/nik_core.tcl` and `layout/nikspread.tcl` from the blocks' own layouts and written by `make layout` as `build/layout/nikspread.gds` with its LEF, `build/layout/nikspread.lef`. Its origin in the LEF lies at its lower left corner; the coordinates below are those of the drawing, with x = 0 on the tile row's axis and y = 0 at the tiles' foot, so the macro spans x = -366.3 to +366.3 um and y = -421.8 to +208.9 um.

![The assembled macro](nikspread.png)

The 16 tiles stand in one row with the counter strip above them (722.8 by 45.4 um, 998 cells, 10 rows), its D pins at the x of each tile's outputs and a p+ substrate ring between the two. Below the tiles lie the bias and the clock, the reference ladder and the input network's two capacitor banks. The analog core alone, `nik_core`, is 719.6 by 571.8 um.

### Pins

Analog pins leave on the bottom edge (y = -421.8 um) and digital pins on the top edge (y = +208.9 um). The pin map below is read from the LEF.

| Pin | Edge | Layer | x (um) | Use |
|---|---|---|---|---|
| INP, INN | bottom | Metal5 | -303.6 to -18.0, +18.0 to +303.6 | analog input |
| TP, TN | bottom | TopMetal1 | -307.6 to -305.6, +305.6 to +307.6 | analog, test |
| VREFL, VREFH | bottom | Metal4 | -346.0 to -345.0, +345.0 to +346.0 | analog input |
| IBIAS | bottom | Metal4 | -356.0 to -355.0 | analog input |
| CLK | bottom | Metal4 | +355.0 to +356.0 | digital input |
| SPLIT3 to SPLIT0 | bottom | Metal4 | +347.0 to +354.0, 1 um wide on a 2 um pitch | digital input |
| VDD | bottom, and over the tiles | Metal4 at +357.5 to +359.5; TopMetal2 spur at -366.3 to -362.3 | | supply |
| VSS | bottom, and over the tiles | Metal4 at -359.5 to -357.5; TopMetal2 spur at +362.3 to +366.3 | | ground |
| COUNT0 to COUNT6, RST_N | top | Metal2 | -8.5 to +8.5, 0.2 um wide on a 2.4 um pitch | digital output, input |
| CLKD | top | TopMetal1 | -0.82 to +0.82 | digital output |
| VDDD | top | TopMetal2 | +339.9 to +349.9 | counter supply |

Over the tiles, TopMetal2 stripes 4.8 um wide carry VSS at y = 12 and 72 um and VDD at y = 42 and 102 um. Over the counter a VSS stripe (y = 151.6 to 178.2 um) and a VDDD stripe (y = 183.2 to 202.4 um) run the width of the macro. Each stripe reaches the macro's side, so a chip's grid can land on it from above.

### Integration

- Connect VDD and VDDD to the same core supply, at 1.08 to 1.32 V, and VSS to the core's ground. VDD feeds the slices, the clock and the bias; VDDD feeds only the counter.
- Connect INP and INN to the two points of the supply grid that you want to watch, through about 50 ohm a side. They are AC-coupled to the slices, so their DC level can lie anywhere in the supply range.
- Leave TP and TN open in operation. They are for DC levels at test and for the trim.
- The LEF blocks Metal1 to TopMetal1 over the macro, apart from the pins. TopMetal2 is blocked between the stripes over the tiles, the bias, the clock and the ladder (y = -162.2 to +149.6 um) and over the counter, and is free over the input network's capacitor banks (y below -162.2 um), where a chip's grid can cross the macro. Reach VDD, VSS and VDDD on their stripes from above.
- The macro holds 149,252 um2 of MIM, 85 % of the kit's recommendation of 174,800 um2 for a whole chip (rule MIM.gR), which leaves 25,548 um2 for the rest of the die.

### Timing and supplies on the extracted core

`core_levels` simulates the flat extraction of `nik_core`, everything from its layout including the wiring between the blocks, with the counter co-simulated, at split code 8 and four DC levels (-150, -40, +40 and +150 mV), one settling and two counted cycles each, at two fixed mismatch seeds.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Setup margin of D at the counter, CLKD period less the latest D (ns) | 1.932, 1.935 | 1.155, 1.326 | 1.525, 1.476 | 2.176, 2.184 |
| Clock skew across the 64 slices (ps) | 24.4, 29.3 | 47.3, 53.5 | 52.0, 57.7 | 13.5, 16.6 |
| VDD current, averaged over the counted cycles (mA) | 2.30, 2.31 | 2.14, 2.15 | 2.11, 2.12 | 2.50, 2.51 |
| Unresolved slice-cycles (row core_resolved, at most 0) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

Each cell gives seed 1, then seed 2. The setup margin meets the architecture's budget of 1 ns at ss_hot. The skew misses its budget of 20 ps at ss_hot: it follows each tile's leaf driver mismatch, not the tile's place on the trunk, and for the specification's tone the sampling error that it causes is under 1 mV. It stands in the open items. The counter's constraints take D's latest change at 4.0 ns after CLKD, from the 1 ns budget, which is later than the 3.85 ns that the measured margin gives.

These figures come from `signoff run signoff/nikspread_macro.toml` in the clean-clone CI run that the README's results name. The co-simulated counter draws no current, so VDDD's comes from the counter's routed flow: 3.14 mW at the slow corner (1.08 V, 125 C) and 4.83 mW at the fast corner (1.32 V, -40 C) with the flow's default switching activity, about 2.9 and 3.7 mA.

## Typical curves

![Mean count against DC level](nik_count_levels.png)

Mean count of the macro against the DC level on TP and TN at split code 8, tt, seeds 1 and 2, from the clean-clone CI run of 86e9f3f: transistors (every drawn block extracted) from the macro deck of macro_dc, and the model placed at the thresholds that the threshold deck found at code 8 in the same run. The largest difference is 1.00 counts at seed 1 and 1.50 counts at seed 2, each from slices whose threshold lies within 0.5 mV of a level.

![Spectrum of the coherent tone at code zero and trimmed](nik_spectrum.png)

Spectrum of the model's count for a coherent tone at twice the drawn sigma (bin 205 of 1,024), drawn set 0 at tt, seed 1 of the model bench in the clean-clone CI run of 86e9f3f. The trim chose code 6. The third harmonic falls from 4.58 counts at code zero to 2.19 counts at code 6. Over the 20 sets of that run the median SFDR is 24.62 dB and the median third-harmonic reduction 8.23 dB.

![Slice thresholds at code zero and at code 8](nik_thresholds.png)

The 64 slice thresholds of the extracted tiles at tt, seed 1, in the clean-clone CI run of 86e9f3f, sorted within each group: at code zero from the model bench's 6 mV search (sigma 31.2 mV), and at code 8 from macro_dc's 1 mV search, where the group means lie 92.8 mV apart against 13.2 mV at code zero: they moved apart by 79.5 mV, twice the 39.6 mV split to within 0.3 mV. Both searches run at reltol=1e-3 with trtol=1 and each SR latch held low in the operating point; at ff_cold such a search lay within 0.8 mV rms of one at reltol=1e-5.

![Drawn four-slice tile](nik_tile.png)

The four-slice tile as drawn by `layout/nik_tile.tcl` (41.6 by 147.5 um), rendered by `make tile-png`. The other three pictures are drawn by `make plots` with `doc/plots.tcl` from the run named under each of them.

## Model

The real-number model `model/nik_model.sv` decides each slice i on the rising edge of CLK as (vin - theta_i - s_i g_i delta(k) + n_i + n_c) > 0, and counts the decisions with the counter's own RTL, so COUNT has the same latency as the macro. The model bench takes every parameter from simulations that it runs at the same corner and seed:

| Parameter | Source |
|---|---|
| theta_i | threshold deck: the 16 drawn tiles with the rest of the macro, searched at code zero to 6 mV |
| delta(k) | operating point of the ladder at each of the 16 codes |
| g_i | DC sweep of one slice's input with and without a 40 mV split, the same for every slice |
| s_i | +1 for slices 0 and 2 of each tile (group A), -1 for slices 1 and 3 (group B) |
| n_i | seeded per slice and cycle, sized from a .noise of one preamplifier with its comparator in reset |
| n_c | seeded per cycle, sized from the noise deck of the input network and ladder |

It then draws 20 threshold sets with the sigma of the 64 measured thresholds, from seeds fixed in `model/nik_model_run.sv`. For each set the trim runs on the model, and a coherent tone of 1,024 points in bin 205 (fs times 205/1024) with an amplitude of twice the drawn sigma is taken at code zero and at the trimmed code. SFDR is the median over the sets at the trimmed code. The third-harmonic reduction is the median over the sets of the third harmonic's level in counts at code zero less its level at the trimmed code.

In macro_dc the threshold deck searches at split code 8, the code of the macro deck, to 1 mV, and the model places each slice at its threshold found there with its noise off, because ngspice's devices are silent in a transient. The bench prints each slice whose decision differs between the model and the transistors at a level.

## 128-slice version

`nikspread128` doubles the slices to 128, in 32 tiles. They are planned as two rows of 16 mirrored about a central channel, in which TP and TN, VRP and VRN and the tail line run to both rows, and each row has its own clock trunk. The input network, the ladder and the bias are those of `nikspread`, so the bias's line now carries the tails of 128 preamplifiers, 16 times IBIAS. Two routed ones counters, one on each row's outer edge, count 64 decisions each, and the decimating filter `nik_decimator` adds their counts and reduces them over windows. An ideal calculation of the specification's statistic gives 128 thresholds a median SFDR of 25.1 dB against 24.0 for 64.

The 128-slice core is described by `analog/nik_core128.spice` and simulated with every drawn block's own extraction, `nik_clock128` as schematic and each row's wiring estimated from the 64-slice core's extraction. It is not drawn yet, so it has no GDS, LEF or pin map, and its area is the architecture's estimate of at most 0.9 mm2.

### Ports

The ports are those of `nikspread` (section "Ports"), with these changes.

| Port | Direction | Function |
|---|---|---|
| COUNT[7:0] | digital output | sum of the two counters' counts, 0 to 128, for the trim and for logic at full rate. The count of the sample taken at a rising edge of CLK appears after the third rising edge of CLKD that follows it, an adder's delay after that edge, and holds for one cycle |
| DEC[3:0] | digital input | window length, R = 2^DEC counts. 13 to 15 act as 12 |
| SUM[19:0] | digital output | sum of the window's counts |
| SQUARES[26:0] | digital output | sum of the squares of the window's counts |
| MIN[7:0], MAX[7:0] | digital output | least and greatest count of the window |
| OUT_TOGGLE | digital output | flips at each update of SUM, SQUARES, MIN and MAX |
| RST_N | digital input | reset of both counters and the decimator, active low, asserted asynchronously and released through the decimator's two flip-flops on CLKD and each counter's own two |
| CLK | digital input | as for `nikspread`, into a receiver of 60 um pMOS and 24 um nMOS |

### Windows

SUM, SQUARES, MIN and MAX update together 5 rising edges of CLKD after the decisions of a window's last count are sampled, and hold for the next R cycles. Take OUT_TOGGLE into your clock domain through a two-flop synchroniser and read the four statistics when the synchronised toggle differs from the value that you last took. The read must finish within R x 5 ns.

| DEC | R | Window | Use |
|---|---|---|---|
| 0 | 1 | 5 ns | every count (SUM = COUNT, MIN = MAX) |
| 4 | 16 | 80 ns | short droops and overshoots in MIN and MAX |
| 8 | 256 | 1.28 us | noise power at a slow logic clock |
| 12 to 15 | 4,096 | 20.48 us | noise power, most averaged |

The mean count of a window is SUM/R and its variance SQUARES/R - (SUM/R)^2. Divided by the count's gain, its square root is the rms of the noise at the slices, in the AC-coupled band above the input's high-pass corner. The trim predicts the gain from its sigma estimate and the split Delta at the code that it sets, G = 128 phi(Delta/sigma)/sigma counts per volt, with phi the standard normal density. A window's rms is a relative measure of the noise on one die: over the model bench's 20 threshold sets, band-limited Gaussian noise of rms sigma/2 between 20 and 80 MHz at the slices and one window of 4,096 counts at the trimmed code, it differs from the noise's own rms as below.

| Corner | Seed 1: median, worst | Seed 2: median, worst | Predicted gain, median of the sets (seed 1, seed 2) |
|---|---|---|---|
| tt | 7.9 %, 20.0 % | 6.3 %, 18.0 % | 0.99, 0.89 counts/mV |
| ss_hot | 7.6 %, 19.0 % | 6.5 %, 19.2 % | 1.02, 0.92 counts/mV |
| ss_cold | 7.8 %, 18.9 % | 6.4 %, 17.6 % | 1.18, 1.01 counts/mV |
| ff_cold | 8.0 %, 20.4 % | 6.8 %, 18.8 % | 0.74, 0.77 counts/mV |

The figures are from the model bench (`window_error128_median_pct`, `window_error128_worst_pct` and `count_gain128_median_per_mv`, the last the slope over +-sigma/2 at the trimmed code) in the clean-clone CI run of 86e9f3f. An ideal calculation with no slice noise gives a median error of 7 % and 23 % at the 95th percentile of sets.

A change of DEC is taken through two flip-flops and drops the window in progress, so the first update after it covers a whole window of the new length. Steps among 12 to 15 do not restart the window. After RST_N is released, the counters and the decimator leave reset on the same edge of CLKD, the third after the first at which RST_N is seen high, and the first update covers only counts of decisions sampled after that.

### Blocks

| Block | Contents | Figures |
|---|---|---|
| nik_clock128 | receiver 60 and 24 um, two trunk drivers of 80 and 32 um (one a row), every wide device in 2 um pMOS and 1 um nMOS fingers as in the drawn clock; CLKD through rppd 0.5 by 18 um and a 5.5 by 5.5 um MIM, its last inverter 12 and 6 um | edge 36.9 to 65.6 ps (ss_hot), skew without mismatch 2.0 to 2.2 ps, CLKD 0.547 (ff_cold) to 1.053 ns (ss_cold) after CLK falls |
| nik_bias | unchanged, 128 preamplifiers on its line | phase margin 88.6 to 89.1 deg; settled within 998 ns of the IBIAS ramp's start and 939 ns of the supply's |
| nik_ladder | unchanged, 32 tiles' decoupling on VRP and VRN | worst step (code 0 to 15, on VRN) settled to 0.5 mV in 806 (ff_cold) to 2,475 ns (ss_cold), against 468 to 1,444 ns with 16 tiles |
| nik_decimator | routed alone by `flow/decimator_flow.tcl` at 200 MHz, slow and fast Liberty corners with a 5 % derate, 197.8 by 196.6 um | 1,397 cells, setup slack 0.7125 ns (slow), hold slack 0.1064 ns (fast), no routing or antenna violation; its bench makes 292,469 checks with no failure |

The reference settles slowest after the full step from code 0 to 15, on VRN, so the trim waits 3 us after each change of SPLIT for both versions.

### Performance

Every figure is from the clean-clone CI run of 86e9f3f, with the tiles, the input network, the ladder and the bias extracted, nik_clock128 schematic and the rows' wiring estimated. The transistor rows run at two fixed mismatch seeds; `core128_levels` holds the core at split code 8, DEC 0, and four DC levels on TP and TN (-150, -40, +40 and +150 mV), one settling and two counted cycles each.

| Row | Limit | Result | Worst corner |
|---|---|---|---|
| core128_monotonic | smallest rise at least 0 counts | 28 to 33 counts | ss_cold, seed 2 |
| core128_resolved | 0 slice-cycles | 0 in every run | |
| sfdr128 | at least 18 dB | 25.30 to 26.41 dB | tt, seed 1 |
| sfdr128_stretch | at least 24 dB (stretch) | met in all 8 runs | |
| hd3_reduction128 | at least 6 dB | 7.91 to 9.83 dB | tt, seed 1 |
| clock128_edge | at most 80 ps | 36.9 to 65.6 ps | ss_hot |
| clock128_skew | at most 20 ps, no mismatch | 1.97 to 2.15 ps | ss_cold |
| clock128_clkd_early, clock128_clkd_late | 0.5 to 1.1 ns after CLK falls | 0.547 to 1.053 ns | ff_cold, ss_cold |
| bias128_phase_margin | at least 60 deg | 88.6 to 89.1 deg | ss_cold |
| bias128_start_ibias, bias128_start_supply | at most 2000 ns | 875 to 998 ns | ss_hot |
| ladder128_settle | at most 3000 ns | 806 to 2,475 ns | ss_cold |
| decimator_setup, decimator_hold | at least 0 ns | 0.7125 and 0.1064 ns | slow, fast Liberty corner |
| decimator_cells | at most 1,500 | 1,397 | |

| Figure from core128_levels | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Mean count at -150, -40, +40, +150 mV | 0, 43, 95, 128 and 0, 37, 96, 128 | 0, 40, 97.5, 128 and 0, 36, 97, 128 | 0, 40, 96, 128 and 0, 34, 100, 128 | 1, 43.5, 94, 127 and 1, 37.5, 95, 127 |
| Setup margin of D at the counters (ns) | 2.164, 2.164 | 1.067, 1.561 | 1.768, 1.651 | 2.332, 2.267 |
| Clock skew across the 128 slices (ps) | 20.6, 15.3 | 35.8, 28.1 | 38.6, 30.2 | 13.2, 9.4 |
| VDD current over the counted cycles (mA) | 4.73, 4.73 | 4.40, 4.40 | 4.34, 4.34 | 5.13, 5.13 |

Each cell gives seed 1, then seed 2. The setup margin meets the architecture's 1 ns at ss_hot. The skew misses its 20 ps at the slow corners and at tt, seed 1, from the leaf drivers' mismatch, and stands in the open items. At typical the `make macro128` runs (README, section "The 128-slice version") give an analog power of 5.98 and 5.99 mW, within the architecture's 7 mW, and a fitted fundamental of 53.2 and 55.8 counts for the 80 mV tone, twice the 64-slice macro's.

The MIM of the 128-slice core is 161,048 um2, that of the 64-slice core with 16 more tiles of 737 um2, within the architecture's 165,000 um2 and the kit's recommendation of 174,800 um2 for a whole chip.

## Open items

- The comparator's 1.2 ns delay budget misses at the crossing ss_bcs (1.37 ns), the preamplifier's gain budget at ff_hot_low (1.30) and the slice spread budget of 32 to 50 mV at ff_wcs and ss_cold_low (29.1 and 29.3 mV). The rows' own limits hold there.
- The stretch SFDR of 24 dB is met in 5 of the 8 model runs.
- The clock skew across the 64 slices is 47 to 58 ps at ss_hot and ss_cold on the extracted core, against the architecture's 20 ps (section "Timing and supplies on the extracted core").
- The 128-slice core is not drawn yet. Its clock skew across the 128 slices with mismatch is 28.1 to 38.6 ps at ss_hot and ss_cold (20.6 ps at tt, seed 1) against the architecture's 20 ps, from the leaf drivers' mismatch as in the 64-slice core.
- signoff's DRC of the macro configuration counts the core's MIM twice, because it checks nik_core and nikspread side by side in one layout, and so reads 298,503 um2 against rule MIM.gR. Each cell alone holds 149,252 um2, which `make mim-area` checks in CI.
