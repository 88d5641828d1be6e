# Model agreement at ff_cold and the transient tolerance

## Symptom
In the clean-clone CI run of b9a1d32 (see the README's results), `macro_dc` gives `agreement_counts` of 2.2 and 3.0 counts at ff_cold (seeds 1 and 2), against the limit of 2 counts. The other corners give 2.0 (tt), 1.0 (ss_hot) and 0.0 (ss_cold). The bench lists 11 and 12 slice-levels at ff_cold whose decision differs between the model and the transistors, 5 and 6 at tt, 1 at ss_hot and none at ss_cold. Some of the differing slices lie 10 to 30 mV from the level, so the difference is not a matter of the 1 mV search resolution.

## Attempt 1: the tolerance
ss_cold agrees slice for slice at both seeds, which shows that the threshold deck draws the same mismatch as the macro deck. To see which deck is wrong at ff_cold, the threshold deck of seed 2 was run again outside CI with the same kit header and extracted tile, once at the benches' reltol=1e-3 and once at reltol=1e-4. The repeat at 1e-3 gives the same 64 thresholds to the last digit. At 1e-4 the thresholds move by 9.7 mV rms and by up to 50 mV (slice 3, -162.5 to -212.5 mV), and their spread grows from 37 and 44 mV to 43 and 52 mV in groups A and B. The same decks at ss_cold agree at 1e-3.

The macro deck of the same seed was then run at reltol=1e-4 too (77 CPU-minutes on one core beside CI, against 25 to 29 minutes at 1e-3). Its mean counts, and the model placed at each set of thresholds, give:

| Macro deck | Threshold deck | Agreement | Slice-levels that differ |
|---|---|---|---|
| 1e-3 | 1e-3 | 3.0 counts | 11 |
| 1e-3 | 1e-4 | 2.6 counts | 7 |
| 1e-4 | 1e-3 | 3.0 counts | 13 |
| 1e-4 | 1e-4 | 1.5 counts | 7 |

## Cause, as read after attempt 1
At reltol=1e-3 the double-tail comparator's regeneration is integrated too coarsely at the fast corner, so the decision of a slice near its threshold depends on the integration as much as on its mismatch. The threshold deck (one cycle from the operating point) and the macro deck (one cycle after another) take different time steps, so their errors differ. Both decks run at 1e-3 because the macro deck does not finish within a CI budget at 1e-4. With both decks at 1e-4 the agreement at ff_cold seed 2 is 1.5 counts, inside the limit.

## Attempt 2: the time step
A threshold search of the same seed (code 8, 1 mV, extracted tile, outside CI) was run under each of several options and compared with one at reltol=1e-5:

| Options | Thresholds from reltol=1e-5, rms | Largest |
|---|---|---|
| reltol=1e-3 (trtol 7, the default) | 9.4 mV | 44 mV |
| reltol=1e-3, method=trap | 13.3 mV | 53 mV |
| reltol=1e-3, trtol=3 | 3.4 mV | 17 mV |
| reltol=1e-3, trtol=2 | 1.9 mV | 7 mV |
| reltol=1e-3, trtol=1 | 0.8 mV | 3 mV |
| reltol=1e-4 | 0.9 mV | 6 mV |

So the error is the time step's (the local truncation error allowed around each regeneration), not Newton's tolerance. With trtol=1 the search took 418 s against 320 s at the default, run side by side. The macro deck at ff_cold took 1377 and 1387 s with trtol=1, and 1445 s at the default on the same machine at a different load, so the macro deck hardly pays for it.

`signoff sim signoff/nikspread.toml macro_dc --corner ff_cold` with trtol=1 in both decks gave 1.0 and 2.6 counts (seeds 1 and 2), against 2.2 and 3.0 before. The 3 and 7 slice-levels that still differed all lay within 3 mV of their level, and all went the same way: low on transistors, high in the model.

## Attempt 3: the latches' state in the threshold deck
A common offset fitted to the macro deck's decisions against the thresholds came to +1.5 to +3 mV in both seeds. The threshold deck's operating point left every SR latch at its metastable point (see the note on the threshold deck's latch state); held low by .ic, the latches bring the thresholds within 0.3 mV of those read at the third of three cycles at each level.

## Fix
Both decks run at reltol=1e-3 with trtol=1, and the threshold deck holds each SR latch low in its transient's operating point. Both use KLU as the linear solver, which keeps their time within the CI budget (note on the threshold deck's latch state, and the comments in the decks).

## Status
`signoff sim signoff/nikspread.toml macro_dc` with both fixes (sparse solver, before KLU was taken up) gave 0.50 and 0.50 counts at ff_cold and 0.20 and 1.00 at tt (seeds 1 and 2, extracted tile). The 2 to 3 slice-levels that still differ in each run are slices that sit on a level and decide high in only some of its 10 cycles on transistors. ss_hot and ss_cold were not run outside CI. The README's results give the CI run.
