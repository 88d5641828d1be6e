# Counter missing in macro_dc on a clean clone

## Symptom
The first clean-clone CI run of macro_dc as a command bench gave mean counts of 0 at every level and corner, with `count_mismatch = 70`, while the slices' own decisions were right. The agreement figure was therefore 62 to 64 counts. The macro deck's log said that the co-simulated counter `/tmp/nikci.xs1o/main/build/rtl/nik_counter.vvp` could not be opened.

## Cause
The command put the project's path in place of `$ROOT` in the d_cosim model line. ngspice lowercases the deck's text, quoted strings too, and the clean clone lay in a folder whose name has capitals. In the working tree, whose path is all lowercase, the same deck had run correctly. signoff avoids this in its own decks with a link in the run folder.

## Fix
`nik::bench::wrap_deck` now links each project file named under `$ROOT` into the run folder as `root_link_N` and names the link in the deck. It refuses a deck that names a file that does not exist. The test cases `model_wrap_link` and `model_wrap_missing` cover it, the first with a folder whose name has capitals.

## Status
Fixed in b9a1d32. The CI run of that commit gives `count_mismatch = 0` in every macro_dc run.
