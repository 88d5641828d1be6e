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
| INP, INN | analog input | differential input, AC-coupled through 200 pF a side, 100 ohm differential termination to the ladder midpoint |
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

The count of the sample taken at a rising edge of CLK appears on COUNT after the second rising edge of CLKD that follows it. The first three counts after RST_N is released are not valid, nor is the first count after power-up, because the SR latches start in an arbitrary state. After a change of SPLIT, counts are not valid for 1 us while the reference lines settle. An input beyond the threshold range saturates the count at 0 or 64, and the count recovers one cycle after the input returns.

The counter's flow constrains COUNT against CLKD at the processor's side with a maximum output delay of 1.5 ns (its setup and wiring) and a minimum of -0.1 ns (COUNT holds for 0.1 ns after CLKD rises).

## Trim

The split code is set once for each die by the tester's procedure `nik::trim::run` in `trim/nik_trim.tcl`. You pass it three commands: one that drives a list of DC levels on TP and TN and returns the mean count at each, one that sets SPLIT, and one that waits. At code zero it steps the level from -250 to +250 mV in 2 mV steps, finds the levels where the mean count crosses 16, 50 and 84 % of 64, estimates sigma as half the distance between the 16 and 84 % levels and sets the code nearest to sigma over 5 mV. It waits 1 us after each code change. The 50 % level is the die's offset, which the trim reports and does not correct. It stops with an error when the count never reaches 84 % or never falls below 16 % within the range.

```
source trim/nik_trim.tcl
set result [nik::trim::run tester_measure tester_set_split tester_wait]
puts "code [dict get $result code], sigma [dict get $result sigma] V, offset [dict get $result offset] V"
```

## Performance

RESULTS_TABLE

## Typical curves

![Mean count against DC level](nik_count_levels.png)

MEAN_COUNT_CAPTION

![Spectrum of the coherent tone at code zero and trimmed](nik_spectrum.png)

SPECTRUM_CAPTION

![Slice thresholds at code zero and at code 8](nik_thresholds.png)

THRESHOLD_CAPTION

![Drawn four-slice tile](nik_tile.png)

The four-slice tile as drawn by `layout/nik_tile.tcl` (41.6 by 147.5 um), rendered by `make tile-png`. The other three pictures are drawn by `make plots` with `doc/plots.tcl` from the run named under each of them.

## Model

The real-number model `model/nik_model.sv` decides each slice i on the rising edge of CLK as (vin - theta_i - s_i g_i delta(k) + n_i + n_c) > 0, and counts the decisions with the counter's own RTL, so COUNT has the same latency as the macro. The model bench takes every parameter from simulations that it runs at the same corner and seed:

| Parameter | Source |
|---|---|
| theta_i | threshold deck: the 16 drawn tiles with the rest of the macro, searched at code zero to 3 mV |
| delta(k) | operating point of the ladder at each of the 16 codes |
| g_i | DC sweep of one slice's input with and without a 40 mV split, the same for every slice |
| s_i | +1 for slices 0 and 2 of each tile (group A), -1 for slices 1 and 3 (group B) |
| n_i | seeded per slice and cycle, sized from a .noise of one preamplifier with its comparator in reset |
| n_c | seeded per cycle, sized from the noise deck of the input network and ladder |

It then draws 20 threshold sets with the sigma of the 64 measured thresholds, from seeds fixed in `model/nik_model_run.sv`. For each set the trim runs on the model, and a coherent tone of 1,024 points in bin 205 (fs times 205/1024) with an amplitude of twice the drawn sigma is taken at code zero and at the trimmed code. SFDR is the median over the sets at the trimmed code. The third-harmonic reduction is the median over the sets of the third harmonic's level in counts at code zero less its level at the trimmed code.

In macro_dc the threshold deck searches at split code 8, the code of the macro deck, to 1 mV, and the model places each slice at its threshold found there with its noise off, because ngspice's devices are silent in a transient. The bench prints each slice whose decision differs between the model and the transistors at a level.

## Open items

OPEN_ITEMS
