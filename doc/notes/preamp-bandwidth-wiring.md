# Preamplifier bandwidth with the drawn tile's wiring

## Symptom
With the capacitance that the first extraction of the drawn tile found on each preamplifier output (5.8 and 6.0 fF, about 2.2 fF of it to ground and the rest to neighbouring nets) put beside the slice as bench loads, the preamp bench gave a -3 dB bandwidth of 156 MHz at ss_cold against the 300 MHz budget (`signoff sim signoff/nikspread.toml preamp --corner ss_cold --samples 0`, schematic slice with extracted loads). Without those loads it was 438 MHz.

## Cause
The first cut had 115 kohm loads and 3 uA per tail. Its output pole was set by about 3 fF of device capacitance, so 6 fF of wiring tripled the time constant. The gain and bandwidth product of a pair at a fixed current is gm over the output capacitance, so only more current or less capacitance helps.

## Fix
The loads were halved to about 57 kohm (rhigh 0.5 by 18.4 um) and the tail current raised to 7 uA (IBIAS 112 uA into the replica). The output common mode stays where it was, the gain stays between 1.5 and 3, and the bandwidth at ss_cold came back above 340 MHz with the first extraction's loads. The preamplifiers take about 1.1 mW at typical. The rows `preamp_bandwidth` and `preamp_gain` now hold this at every corner.
The loads were later shortened again, to 16.6 um, to lift the output at ss, 1.08 V and 0 C (see the note on unresolved slices at ss_cold).
