# Preamplifier tail in triode at ss, 1.08 V, 0 C

## Symptom
The slice bench prints `tail_headroom_mv`, the drain-source voltage of the preamplifier tail less its saturation voltage, at an operating point with all four preamplifier gates at 0.69 V (0.75 V less 60 mV). The architecture budgets at least 50 mV at ss, 1.08 V, 0 C. With no mismatch the slice bench gave -10.7 mV at ss_cold. The full sign-off run, 64 samples a corner with the final preamplifier loads, gave 10.5 to 57.3 mV at tt, -40.9 to 3.5 mV at ss_hot, -47.6 to -5.3 mV at ss_cold and 67.8 to 115.4 mV at ff_cold (slice bench, schematic).

## Cause
At ss_cold the input devices have a threshold of 0.54 V and carry 1.19 µA each, so with their gates at 0.69 V the common source sits at 0.104 V. The tail (4 by 1 µm) needs 0.114 V to saturate at 2.4 µA, although it is only 37 mV above its own threshold: its saturation voltage is already near the weak-inversion floor of a few thermal voltages. Together the input pair's gate overdrive and the tail's saturation voltage need about 0.25 V, and the gates leave 0.15 V above the input devices' threshold.

## Fix
Sizing alone does not reach +50 mV, so the tails now work in triode on purpose. Their gate comes from a replica of the slice stack in `nik_bias`: 32 input devices with their gates on the ladder midpoint, over 16 tails whose gate is the tail line, with IBIAS forced into the replica's drain and the drain joined to the line by the level above. Because the ladder midpoint is also the common mode of both pairs of every slice, the replica's common source follows the slices' own, and the tail line settles wherever the stack sinks the bias share. The replica has 16 slices' area at the slice's current density, so its own mismatch moves every tail by a few per cent at most.

## Status
Fixed. The preamp bench steps all four gates and the ladder midpoint over 0.75 V plus and minus 60 mV. At ss_cold, with no mismatch and the loads of the first cut, each pair's current moved 3.0 % and its gain 3.5 % (`signoff sim signoff/nikspread.toml preamp --corner ss_cold`, schematic), where 10 % is allowed. The rows `preamp_current_cm`, `preamp_gain_cm` and `preamp_ratio_cm` hold these at every corner with 8 mismatch samples, and the planted fault `bias_half_replica` shows that a replica of the wrong size fails them.
