# macro_dc: threshold search beside the macro deck

## Symptom
Each macro_dc run took 24.6 to 28.8 minutes in the clean-clone CI run of a89e7ef: the whole-macro deck, then the threshold search at split code 8 (7.3 to 10.6 minutes of it). Ten whole-macro runs (eight of macro_dc, two of macro_tone) on 8 cores need two rounds, so the rows of the macro configuration could not end before twice the longest of them, about 58 minutes, against the 45 minutes that the architecture's CPU section budgets for them.

## Cause
The two parts ran one after the other, although the search needs nothing from the macro deck: it runs its own threshold deck of the same array, and only the comparison of the two comes after both.

## Fix
`bench/macro_dc.tcl` starts the macro deck in batch mode as a child process (`nik::bench::start_batch`), runs the threshold search in its own ngspice session meanwhile, and then waits for the macro deck (`nik::bench::finish_batch`), which fails on a non-zero exit or an error line in its log, as the one-step runner did. A failed search stops the macro deck (`nik::bench::stop_batch`) before the bench fails. The decks, the search, its 1 mV resolution and every step from an operating point with the latches held low are unchanged, so the figures are the same by construction. The run's core-minutes are the same; its wall time is that of the macro deck alone. Test cases `batch_*` run two short decks side by side and read both, run one alone, refuse a deck that ends in an error and one that is missing, and stop a deck that is still running.

## Check
`signoff sim signoff/nikspread.toml macro_dc --corner tt -j 2` with the bench as committed here (schematic periphery, extracted tile), on the 8 cores shared with other runs (load average 6 to 10):

| Seed | Run, first file to last | Macro deck, ngspice's analysis time | Search | Steps | agreement_counts | min_rise_counts | unresolved |
|---|---|---|---|---|---|---|---|
| 1 | 1231 s | 1213 s | 687 s | 29 | 0.20 | 2 | 0 |
| 2 | 1253 s | 1237 s | 595 s | 28 | 1.00 | 2 | 0 |

The agreement at tt is 0.2 and 1.0 counts at seeds 1 and 2, as in the README's results from the clean-clone CI run of a89e7ef, and the search took its 28 and 29 steps. Today's sequential bench was not rerun beside it at the same load, so the run times compare with that CI run's 24.6 to 28.8 minutes only roughly. No other corner was run before CI.
