# Model agreement at ff_cold and the transient tolerance

## Symptom
In the clean-clone CI run of b9a1d32 (see the README's results), `macro_dc` gives `agreement_counts` of 2.2 and 3.0 counts at ff_cold (seeds 1 and 2), against the limit of 2 counts. The other corners give 2.0 (tt), 1.0 (ss_hot) and 0.0 (ss_cold). The bench lists 11 and 12 slice-levels at ff_cold whose decision differs between the model and the transistors, 5 and 6 at tt, 1 at ss_hot and none at ss_cold. Some of the differing slices lie 10 to 30 mV from the level, so the difference is not a matter of the 1 mV search resolution.

## What was run
ss_cold agrees slice for slice at both seeds, which shows that the threshold deck draws the same mismatch as the macro deck. To see which deck is wrong at ff_cold, the threshold deck of seed 2 was run again outside CI with the same kit header and extracted tile, once at the benches' reltol=1e-3 and once at reltol=1e-4. The repeat at 1e-3 gives the same 64 thresholds to the last digit. At 1e-4 the thresholds move by 9.7 mV rms and by up to 50 mV (slice 3, -162.5 to -212.5 mV), and their spread grows from 37 and 44 mV to 43 and 52 mV in groups A and B. The same decks at ss_cold agree at 1e-3.

The macro deck of the same seed was then run at reltol=1e-4 too (77 CPU-minutes on one core beside CI, against 25 to 29 minutes at 1e-3). Its mean counts, and the model placed at each set of thresholds, give:

| Macro deck | Threshold deck | Agreement | Slice-levels that differ |
|---|---|---|---|
| 1e-3 | 1e-3 | 3.0 counts | 11 |
| 1e-3 | 1e-4 | 2.6 counts | 7 |
| 1e-4 | 1e-3 | 3.0 counts | 13 |
| 1e-4 | 1e-4 | 1.5 counts | 7 |

## Cause
At reltol=1e-3 the double-tail comparator's regeneration is integrated too coarsely at the fast corner, so the decision of a slice near its threshold depends on the integration as much as on its mismatch. The threshold deck (one cycle from the operating point) and the macro deck (one cycle after another) take different time steps, so their errors differ. Both decks run at 1e-3 because the macro deck does not finish within a CI budget at 1e-4. With both decks at 1e-4 the agreement at ff_cold seed 2 is 1.5 counts, inside the limit.

## Fix
None in CI yet. Both decks need a tolerance that resolves the regeneration at ff_cold. A macro deck at 1e-4 costs about three times its present CPU time, which CI cannot take for eight runs, so the macro deck must first be made lighter, or the time step held small only around each sampling edge (ngspice's largest step set per interval by breakpoints), at the same cost in both decks.

## Status
Open. Attempt 1 (this study) located the cause. The row stays in `signoff/pending` with its best CI figure of 2.2 counts.
