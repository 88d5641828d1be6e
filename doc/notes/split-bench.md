# Split bench

The split bench measures how much the ladder's split lowers the third harmonic through the production trim, without a threshold deck. It solves the operating point of the ladder alone (schematic of `nik_ladder`, no mismatch) at each of the 16 codes at the corner, then trims the same 20 drawn threshold sets as the model bench on the real-number model and takes the coherent tone near fs/5 at code zero and at the trimmed code. The sets are drawn at the budgeted threshold spread of 42 mV, with a gain ratio of one and no slice or common noise, so the split is the only simulated figure that moves the result. `hd3_reduction_db` is the median over the sets of the third harmonic at code zero less the third harmonic at the trimmed code, as in the model bench.

The row `split_hd3_reduction` requires at least 6 dB at every corner, and the planted fault `ladder_vrn_on_vrp_tree` is aimed at it. Before, that fault reran the model bench, threshold search included, at four corners and two seeds. The model bench and the split bench call the same procedures for the split at every code and for the trim and tone of the sets, so the two cannot drift apart.

You run it at one corner with:

    signoff sim signoff/nikspread.toml split --corner tt

## Results

The bench was run with `--corner tt,ss_hot,ss_cold,ff_cold -j 2` at commit 6b32fe7. The split is from the schematic ladder and the rest from the model. The time of each run is from the first file of its folder to its last, with the machine's 8 cores shared with other work.

| Corner | hd3_reduction_db | sfdr_db | Split at code 1 | Split at code 15 | Run time |
|---|---|---|---|---|---|
| tt | 7.85 | 24.13 | 4.951 mV | 74.258 mV | 159 s |
| ss_hot | 7.87 | 24.15 | 4.954 mV | 74.304 mV | 161 s |
| ss_cold | 7.87 | 24.15 | 4.954 mV | 74.311 mV | 139 s |
| ff_cold | 7.83 | 24.13 | 4.947 mV | 74.203 mV | 143 s |

The trim chose the same codes at every corner (7 9 9 8 7 8 7 10 10 9 8 8 7 10 10 9 6 9 8 9), because it reads the spread of the drawn sets alone. A run alone at tt took 128 s. The ladder takes about a second, and most of the rest is the trim's DC sweep of 251 levels on the model, about 5 s a set. The bench's `minutes` is 5.

## Planted fault

With the fault's patch applied to a copy of the same commit, `signoff sim signoff/nikspread.toml split --corner tt` gave a split of 0.000 mV at every code and the same codes as above. The tones at code zero and at the trimmed code are then identical, so `hd3_reduction_db` was 0.00 dB and `sfdr_db` 17.89 dB, and the row was missed. The run took 150 s. The fault now costs four runs of about 2.5 minutes each, against eight model runs of 10 to 12 minutes.

## Model bench after the change

The model bench was run at tt with two seeds (`signoff sim signoff/nikspread.toml model --corner tt -j 2`) at commit 7ab2007, and compared with the same run at commit 76b4e62, before the procedures were shared. Both come from the extracted tile's threshold deck and the model. Every line that the bench printed is the same in both runs except the threshold search's time, and the two tone records kept for the datasheet are identical.

| Seed | sfdr_db | hd3_reduction_db | Codes | Run time before | Run time after |
|---|---|---|---|---|---|
| 1 | 24.47 | 8.04 | 6 7 7 6 5 6 5 7 8 7 6 6 6 7 7 6 5 7 6 6 | 1060 s | 1070 s |
| 2 | 23.98 | 7.80 | 6 8 8 6 6 6 6 8 8 8 7 7 6 8 8 7 5 8 7 7 | 1129 s | 1110 s |

The model bench was not run at the other corners, and no whole `signoff run` or CI run was made with the new row.
