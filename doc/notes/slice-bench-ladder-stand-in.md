# Slice bench: the ladder as its output resistance and decoupling

## Symptom
The slice bench runs 256 times in the macro configuration (64 samples at four corners), 12 to 18 s each on the shared 8 cores after the bisection stopped re-loading the deck, about 50 core-minutes in all.

## Cause
Its deck held the whole ladder at code 0 beside the one slice: 30 rppd segments, two transmission-gate trees and the code buffers, 136 transistors against the 38 of the slice and its clock driver and the 48 of the bias replica. Every device is evaluated at every iteration, and the ladder's devices were about half of all, two thirds with its resistors. At code 0 both trees select the midpoint tap, so VRP = VRN with no current in any switch, and the ladder's DC state does nothing to the threshold.

## Fix
The deck drives VCM from an ideal 0.75 V through 510 ohm and each reference line from VCM through 11.9 kohm, with 4 pF on each line: the resistances are those of the ladder's operating point at tt at code 0 (an AC probe into VRP: 12.4 kohm at VRP, 510 ohm at the midpoint), and the capacitance is the ladder's central decoupling. The lines' time constant is 48 ns, so over the bench's one sampling edge the decoupling alone takes the comparator's kickback, as the ladder's own capacitors did. The bias replica stays, because it sets the tail current at each corner.

## Check
At tt, both decks on the same eight samples with ngspice alone (user CPU, four runs side by side): the same threshold to the last printed digit in all eight, 16.80, -31.64, 23.83, -10.55, -19.92, -12.89, -37.89 and -12.89 mV, in 3.9 to 5.3 s against 12.0 to 18.0 s. Then `signoff sim signoff/nikspread.toml slice --corner tt` with all 64 samples, each version in its own checkout: sigma 35.893 mV against 35.899 mV; 59 thresholds the same and 5 moved by one bisection step (0.78 mV), where the slice sits within a step of a bisection level; 4.2 against 12.8 core-minutes (the old one run with three at a time, the new one with four). The other corners were first run with it in the clean-clone CI run that the README's CPU section names.

In that CI run (clean clone of 95e7244) slice_sigma came out at 35.89 mV at tt, 35.07 mV at ss_hot, 32.41 mV at ss_cold and 43.74 mV at ff_cold, against 32.4 mV at ss_cold and 43.0 mV at ff_cold in the clean-clone CI run of a89e7ef, the run before the change. The 0.7 mV at ff_cold was not isolated. Removing the ladder also changes which random draws the later devices of the deck get (the clock driver and the counter input come after it), so part of the move may be that and not the ladder's loading.

