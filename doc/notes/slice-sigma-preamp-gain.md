# Slice threshold spread too wide

## Symptom
The first full slice run (64 mismatch samples a corner, schematic) gave a threshold sigma of 59.3 mV at tt, 60.4 mV at ss_hot, 51.4 mV at ss_cold and 67.3 mV at ff_cold, against the specification's 25 to 60 mV and the 42 mV of the budget. One sample at tt and two at ff_cold decided the same way over the whole search range of +-200 mV.

## Cause
The preamplifier's gain was 1.1 to 1.3, not the 1.5 to 3 of its budget. Its input devices carry 1.5 µA each at 0.3 by 0.13 µm and sit in moderate inversion, where gm/ID is about 14 per volt, and the 60 kohm loads then give a gain near 1.2. The comparator's own offset (about 35 mV at its input) was divided by that gain only, so it added about 30 mV to the 39 mV of the two preamplifier pairs. A scratch version of the slice bench that also printed the preamplifier's gain and its own input-referred offset showed this on 16 samples at tt.

## Fix
The loads were doubled to about 115 kohm (rhigh 0.5 by 36.8 µm). The gain is now 1.9 to 2.2 at tt. A scratch slice run of 16 samples gave 42.6 mV at tt, 43.2 mV at ss_hot, 41.1 mV at ss_cold and 43.3 mV at ff_cold. The full sign-off run then gave 47.5 mV at tt, 47.1 mV at ss_hot, 44.9 mV at ss_cold and 51.5 mV at ff_cold over 64 samples, with every sample found within the search range (slice bench, schematic). The output common mode falls by about 170 mV, and the slices still decide at ss, 1.08 V in those runs. The preamplifier's bandwidth with the larger loads has no project bench yet. A scratch AC deck of one preamplifier loaded by its comparator in reset, with no mismatch, gave a gain of 2.09 and a -3 dB bandwidth of 377 MHz at tt, 2.56 and 299 MHz at ss_cold, 1.94 and 369 MHz at ss_hot, and 1.93 and 446 MHz at ff_cold, against the 300 MHz of the budget.
