# Measures that gave a figure from a failed run

## Symptom
The first tests of the measures inside the bench decks, each run on a small stand-in circuit with a known answer, found two measures that printed a figure where they must give none.

- `bench/preamp.sp`: when a measure failed (no -3 dB point inside the sweep, a missing output node, a pair current that was never read), the bench still printed `bandwidth_mhz = 0`, a gain shift of 200 % or a current shift of 0 %, and ngspice exited 0. The last of these would pass any limit.
- `bench/tile_kick.sp`: the check that every output toggled on every cycle asked only for the 38th crossing of vdd/2. The run holds 41 clock edges, and a slice that misses one decision loses two crossings, so it still passed.

## Cause
In the preamp bench each figure is formed from shell variables that are copied from the measures. A failed measure leaves its variable empty or unset, the `let` that uses it fails, and the vector element keeps the index that `vector(N)` filled it with. In the kickback bench the crossing count left a margin of three crossings for the first decision and the end of the run, which is more than one missed decision costs.

## Fix
The preamp bench unsets a value whose measure failed and prints no figure, only an error line, unless all 21 values were read. The kickback bench now reads every output just before each sampling instant of cycles 3 to 40 and requires it to lie on the other side of vdd/2 from the cycle before, since the input flips every cycle. A first version of that check took a low output 3 uV under ground for a failed read, so the stand-in now also holds its low outputs under ground. It also wrote the comparison with `>` inside a `let`, which ngspice reads as a redirection of the output to a file, so the comparison is now written with `gt` and a case whose outputs never fall through vdd/2 must fail.

## Status
Fixed. The cases in `tests/cases/preamp_measure.tcl` and `tests/cases/tile_kick_measure.tcl` cover each failure, and the real benches give the same figures as before (preamp at ss_cold with 8 samples, tile_kick at ss_cold, extracted tile).
