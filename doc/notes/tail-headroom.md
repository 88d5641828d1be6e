# Preamplifier tail in triode at ss, 1.08 V, 0 C

## Symptom
The slice bench prints `tail_headroom_mv`, the drain-source voltage of the preamplifier tail less its saturation voltage, at an operating point with all four preamplifier gates at 0.69 V (0.75 V less 60 mV). The architecture budgets at least 50 mV at ss, 1.08 V, 0 C. With no mismatch the slice bench gave -10.7 mV at ss_cold. The full sign-off run, 64 samples a corner with the final preamplifier loads, gave 10.5 to 57.3 mV at tt, -40.9 to 3.5 mV at ss_hot, -47.6 to -5.3 mV at ss_cold and 67.8 to 115.4 mV at ff_cold (slice bench, schematic).

## Cause
At ss_cold the input devices have a threshold of 0.54 V and carry 1.19 µA each, so with their gates at 0.69 V the common source sits at 0.104 V. The tail (4 by 1 µm) needs 0.114 V to saturate at 2.4 µA, although it is only 37 mV above its own threshold: its saturation voltage is already near the weak-inversion floor of a few thermal voltages. Together the input pair's gate overdrive and the tail's saturation voltage need about 0.25 V, and the gates leave 0.15 V above the input devices' threshold.

## What would fix it
Sizing alone does not reach +50 mV. A wider tail lowers its saturation voltage by a few millivolts only. Halving the preamplifier current lowers the input pair's gate-source voltage by about 20 mV, but the comparator load then limits the bandwidth below the 300 MHz budget unless the loads and the comparator input shrink with it. Wider input devices of the same length lower the gate-source voltage but also the threshold spread, which sits near the 25 mV floor at tt. The change that gives the room is in the topology (for instance a tail biased in deep triode on purpose, with the split scaling of the two pairs checked over the input common mode), and it waits for the slice to be reworked with the model in place.

## Status
Open. The figure is printed by every slice run and stands in the pending list. Rows `slice_sigma` and `macro_resolved` are met at ss_hot and ss_cold in the same run, so the slices still decide with their tails in triode, but the split scaling over the input common mode has not been checked.
