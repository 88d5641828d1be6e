# Ladder code buffer links

## Symptom
With DRC clean, LVS of `nik_ladder` found 65 sg13_lv_nmos and 65 sg13_lv_pmos against 68 of each, and one net with the gates of all 30 sp switches and one with 31 sn gates.

## Cause
The Metal4 link that joins a buffer's output to its gate tracks was named after the gate track (sn_low, sp, sn_high), which is the same in every row. The script draws one Metal4 line for each name and x, so the links of the four rows at the same x became one line from level 0 to level 3, which shorted sn0 to sn3 and sp0 to sp3 and put three buffer devices of each kind in parallel.

## Fix
A link now takes the name of its output (sn0, sp0 and so on) for its Metal4 line, while its vias still land on the row's own gate tracks. LVS then matches.
