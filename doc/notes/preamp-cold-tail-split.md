# Reference to input gain ratio over the common mode at ss_cold

## Symptom
With 7 uA per tail and loads of 16.6 um, the row `preamp_ratio_cm` failed at ss_cold: the ratio of the reference pair's gain to the input pair's moved by up to 8.4 % over 0.75 V plus and minus 60 mV in four of eight mismatch samples, against 5 % allowed (`.ci/run` on a clean clone of the commit that shortened the loads, preamp bench, schematic with extracted loads). `preamp_current_cm` reached 9.9 % in the same samples, against 10 %.

## Cause
Raising the tail current from 3 to 7 uA, to keep the bandwidth with the drawn tile's wiring, raised the input pairs' gate-source voltage. With all gates at 0.69 V at ss, 1.08 V and 0 C the common source now sits at 26 mV, so each triode tail carries a current set steeply by its own pair's threshold, and in sample 4 the two tails of one slice split 7.0 and 8.3 uA. Their gains then move apart as the common mode falls.

## Fix
The input and reference pairs, and the replica's 32 input devices with them, are twice as wide (0.6 by 0.13 um). At 7 uA the wider pair needs about 50 mV less gate-source voltage, so with all gates at 0.69 V at ss_cold the common source now sits at 72 to 81 mV over the eight samples instead of 26 to 31 mV, and a pair's own threshold moves its tail's current much less. The pair's larger gate area also lowers the slice's threshold spread and raises the preamplifier's gain; both stay inside their limits.

A wider tail (8 by 0.5 um, in the preamplifier and the replica, with the narrow pair) was tried beside it and made it worse: 10.9 % for the ratio and 14.7 % for the current at ss_cold.

## Status
Fixed. With the wider pair, at ss_cold and 8 mismatch samples (`signoff sim signoff/nikspread.toml preamp --corner ss_cold`, schematic with the extracted loads): ratio shift 3.7 % (limit 5), current shift 5.7 % (limit 10), gain shift 5.2 % (limit 10), gain 2.73 at most (limit 3), bandwidth 369 MHz at least (limit 300). At the other three corners the ratio shift is 1.5 % at most. The slice spread is now 32.4 to 43.0 mV over the four corners (slice bench, 64 samples, schematic, in the `.ci/run` of the commit that widened the pair), inside 25 to 60 mV.
