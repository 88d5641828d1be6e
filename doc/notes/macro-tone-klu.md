# macro_tone: KLU

## Symptom
Each macro_tone run took 26.6 and 27.4 minutes in the clean-clone CI run of a89e7ef, the longest single runs of the macro configuration. With two rounds of whole-macro runs on 8 cores, the longest run sets the least wall time of the rows.

## Cause
The tone deck solved its matrix with ngspice's default sparse solver. The DC deck of the same macro had already moved to KLU, which took about 30 % off it with the same decisions.

## Fix
`bench/macro_tone.sp` sets `.option reltol=1e-3 klu`. The tolerance, the time step, the run length and the saved nodes are unchanged.

## Check
Figures: `signoff sim signoff/nikspread.toml macro_tone --corner tt -j 2` with KLU (extracted tile) gave amplitude_counts 27.302 and 30.216, residual_counts 2.681 and 1.625 and an average analog power of 2.989 and 2.997 mW at seeds 1 and 2, the same as the README's results from the clean-clone CI run of a89e7ef (27.3 and 30.2 counts, 1.63 and 2.68 counts, 3.00 mW).

Time: the run.sp of seed 1 was then run by hand twice side by side, one ngspice process each, with KLU and with the option removed, on the 8 cores with three to six other ngspice runs. The copies started before the counter's co-simulation file was linked into their folder, so both ran without the counter's outputs; the analog matrix, which the solver works on, is the whole macro in both. With KLU the transient's analysis time was 1160 s (19.4 minutes, 1167 s of wall time). The copy with the sparse solver had not finished after 25.8 minutes, when it was stopped, so KLU takes at least a quarter off the run. The figures of that pair were not compared, since neither held the counter.
