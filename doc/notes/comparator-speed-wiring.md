# Comparator delay with the drawn tile's wiring

## Symptom
The first extraction of the drawn tile gave a clock-to-output delay of 1.85 ns at ss_hot (`signoff sim signoff/nikspread.toml tile_delay --corner ss_hot`, extracted tile), against 0.81 ns for the schematic and the 1.2 ns budget of the comparator. The row limit is 2.0 ns, but the setup margin at the counter would have fallen by a full nanosecond.

## Cause
The extraction put 8.8 fF on each latch output and 6.9 fF on each NOR latch output, against the 0.5 to 0.8 fF that the schematic had estimated, and the first stage discharged slowly because the preamplifier output rests near 0.63 V at ss, 1.08 V and 100 C. Waveforms of slice 0 showed 0.43 ns from the clock to the first-stage outputs, 0.26 ns more to the latch outputs and 0.76 ns from there to the NOR latch output.

## Fix
The comparator's input pair and first-stage tail were doubled, the latch widened from 0.5 to 0.8 um and the NOR latch and the first buffer inverter doubled. The layout was redrawn with the latch, reset devices, NOR latch and buffer in two facing rows, so that the latch outputs carry 5.0 fF and the NOR outputs 6.2 fF. The same bench then gave 1.12 ns.
