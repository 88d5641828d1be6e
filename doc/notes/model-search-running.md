# Model bench: a threshold search that runs on, tried and dropped

## Symptom
The model bench's threshold search took 6.6 to 10.1 minutes of each 9.2 to 13.1-minute run in the clean-clone CI run of a89e7ef: 22 to 24 steps at 3 mV, each an operating point by gmin stepping and a 2.4 ns transient. The architecture's CPU section proposed one transient that runs on through all the steps, paused once a cycle, and a resolution of 6 mV, on the condition that sigma at one seed and corner stays within 0.2 mV of today's.

## What was tried
The threshold deck's clock was made periodic (200 MHz, the deck's own 50 ps edges), a `stop when time` was set at a fixed point of every cycle, the decisions were read there, the tiles' new levels were set with `alter` and the transient went on with `resume`. The first cycle starts from the operating point with every SR latch held low, as today. Three versions were run at tt with seeds 1 and 2 on the extracted tile (`signoff sim signoff/nikspread.toml model --corner tt -j 2`, copies of the bench that stopped after printing the 64 thresholds), and compared threshold by threshold with today's bench at 3 mV run the same way:

| Search | Seed | Steps | sigma | sigma less today's | Threshold difference, mean and rms | Largest | Spread of the differences against the threshold |
|---|---|---|---|---|---|---|---|
| today: a step from the operating point, 3 mV | 1 | 24 | 31.41 mV | | | | |
| | 2 | 24 | 35.11 mV | | | | |
| running, pause 4.0 ns into the cycle, 6 mV | 1 | 20 | 32.08 mV | +0.67 mV | | | |
| running, pause 2.4 ns, latches cleared each cycle, 6 mV | 1 | 20 | 32.08 mV | +0.67 mV | -0.30 and 1.69 mV | +3.31 mV | +2.0 % |
| | 2 | 20 | 35.32 mV | +0.21 mV | -0.06 and 1.41 mV | -3.00 mV | +0.5 % |
| the same at 3 mV | 1 | 24 | 32.14 mV | +0.72 mV | -0.07 and 1.38 mV | +4.00 mV | +2.2 % |
| | 2 | 24 | 35.36 mV | +0.25 mV | +0.04 and 1.11 mV | -2.00 mV | +0.6 % |
| a step from the operating point, 6 mV | 1 | 20 | 31.48 mV | +0.07 mV | +0.14 and 0.86 mV | +1.00 mV | +0.2 % |
| | 2 | 20 | 35.03 mV | -0.09 mV | -0.14 and 0.86 mV | -1.00 mV | -0.3 % |

sigma is the bench's sample deviation of the 64 thresholds; the last column is the slope of the differences regressed on today's thresholds. In the "latches cleared" versions each SR latch output was pulled to ground through 1 kohm for 0.45 ns at 4.1 ns into every cycle, so that every reading followed a low latch as in today's operating point; without that, an earlier trial had put sigma 0.4 to 0.5 mV high at tt.

## Cause
The running search spreads the thresholds outwards by about 2 % at seed 1, at either resolution and with the latches cleared, so its sigma misses the 0.2 mV condition by three times. Each reading in one running transient follows a cycle at a level that was chosen for another slice of the same tile; the latch's held decision is not the only state carried, and the part that remains was not isolated. It also saves nothing per step: a 5 ns cycle at the deck's 50 ps step costs about as much as an operating point and a 2.4 ns transient (18 to 21 s a step for both on the shared 8 cores, load 6 to 8), so the time saved came from the coarser resolution alone.

## Fix
The model bench keeps a step from the operating point with the latches held low, and stops at 6 mV. At both seeds that moves no threshold by more than 1.0 mV and sigma by +0.07 and -0.09 mV, within the 0.2 mV condition, and takes 20 steps against 24. The running search was removed from the scripts. macro_dc's search at 1 mV is unchanged.

The whole model bench was then run with the 6 mV search at tt, seeds 1 and 2 (`signoff sim signoff/nikspread.toml model --corner tt -j 2`, extracted tile and model), beside today's bench run the same way:

| Seed | Steps | sigma | sfdr_db | hd3_reduction_db | Run |
|---|---|---|---|---|---|
| 1, today (3 mV) | 24 | 31.41 mV | 24.47 | 8.04 | 614 s |
| 1, 6 mV | 20 | 31.48 mV | 24.49 | 8.02 | 558 s |
| 2, today (3 mV) | 24 | 35.11 mV | 23.98 | 7.80 | 662 s |
| 2, 6 mV | 20 | 35.03 mV | 23.93 | 7.85 | 603 s |

The trim chose the same code for each of the 20 sets at both seeds; the SFDR and the third-harmonic reduction move by 0.05 dB or less. The run times are from the first file of each run folder to the last, on the shared 8 cores. The other corners were first run with this search in the clean-clone CI run that the README's results come from.
