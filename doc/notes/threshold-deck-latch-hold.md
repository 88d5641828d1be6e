# Threshold deck: the latches held by a switched conductance, not by .ic

## Symptom
Each step of the threshold search (macro_dc at 1 mV, the model bench at 6 mV) cost about 21 CPU seconds at tt, of which the operating point took more than the 2.4 ns transient. The searches made up about a third of the macro configuration's core-minutes.

## Cause
The deck holds every SR latch low in the transient's operating point, so that each reading follows a low latch as in the running macro (see "Threshold deck: SR latches at their metastable point"). That was done with `.ic` on q and qb of all 64 latches. One step of the deck at tt, seed 1, code 8, on the extracted tile and the schematic periphery, was run with ngspice alone and `rusage all`: the operating point with the forced nodes took about 13 of the step's 23 s of analysis, at about 50 ms an iteration, against about 15 ms an iteration in the transient that follows. The same operating point without the forced nodes took 3 to 4.6 s.

## Fix
`nik::bench::latch_states` now gives each q a conductance of 10 mS to ground and each qb 10 mS to the supply, through behavioural current sources scaled by a 1 V control line that falls to zero between 20 and 30 ps, long before the clock edge at 100 ps. The latches are held in the same state in the operating point and released before the edge, as before. The deck still goes straight to gmin stepping (`noopiter`), which was tried without: the direct solution still fails and gmin stepping follows.

| One step at tt, seed 1, code 8, ngspice alone | Iterations | Analysis time |
|---|---|---|
| latches held by .ic, operating point and 20 ps of transient | 356 | 14.0 s |
| latches held by the switched conductance, the same | 330 | 7.0 s |
| the same without noopiter | 332 | 8.8 s |
| the same with itl1=400 and without noopiter | 332 | 9.6 s |

## Check
The whole search at code 8 and 1 mV, as macro_dc runs it, at tt, seed 1, both versions side by side on the shared 8 cores (CPU seconds from `/usr/bin/time` of the search process and its ngspice):

| Latches held by | Steps | CPU | sigma of the 64 thresholds | Thresholds the same | Moved | Mean move |
|---|---|---|---|---|---|---|
| .ic | 29 | 602 s | 56.04 mV | | | |
| switched conductance | 29 | 444 s | 56.06 mV | 52 | 12, by 1.0 mV (one step) or less | -0.04 mV |

A threshold moves only where a slice sits within a search step of a level, and none moved by more than the 1 mV resolution. Then `signoff sim signoff/nikspread.toml macro_dc --corner tt -j 2` was run with the change (extracted tile, schematic periphery): agreement_counts 0.20 and 1.00 at seeds 1 and 2, as in the README's results, min_rise_counts 2 and unresolved 0 at both, the searches 29 and 28 steps in 390 and 372 s of wall time, the macro decks 979 and 1000 s of analysis, the whole run 17 minutes for both seeds side by side. The model bench's search uses the same procedure; it was first run with it in the clean-clone CI run that the README's CPU section names.
