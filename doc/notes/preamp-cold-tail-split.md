# Reference to input gain ratio over the common mode at ss_cold

## Symptom
With 7 uA per tail and loads of 16.6 um, the row `preamp_ratio_cm` failed at ss_cold: the ratio of the reference pair's gain to the input pair's moved by up to 8.4 % over 0.75 V plus and minus 60 mV in four of eight mismatch samples, against 5 % allowed (`.ci/run` on a clean clone of the commit that shortened the loads, preamp bench, schematic with extracted loads). `preamp_current_cm` reached 9.9 % in the same samples, against 10 %.

## Cause
Raising the tail current from 3 to 7 uA, to keep the bandwidth with the drawn tile's wiring, raised the input pairs' gate-source voltage. With all gates at 0.69 V at ss, 1.08 V and 0 C the common source now sits at 26 mV, so each triode tail carries a current set steeply by its own pair's threshold, and in sample 4 the two tails of one slice split 7.0 and 8.3 uA. Their gains then move apart as the common mode falls.

## Status
Open. The current, the load and the first stage of the comparator now pull against each other at ss_cold: less current gives the tails their drain voltage back but costs bandwidth or gain at ff_cold, and a lower load drop starves the comparator's input pair. The next step is to re-balance them together, for instance with a comparator whose first stage works from a lower input common mode.
