# Setup margin unknown at held DC levels

## Symptom
In the first full sign-off run, the macro_dc measurement script exited with an error for ss_cold seed 1 and ss_hot seed 2. It said that no decision line changed in a counted cycle, so those runs gave no figure for macro_monotonic or macro_resolved although their counts were sound.

## Cause
The script took the setup margin of D at the counter only from the ten counted cycles of each level. With a DC level held, a slice changes its decision in the first cycle after a step, which is a settling cycle. Only a slice that toggles near its threshold moves in the counted cycles, and in those two runs none did.

## Fix
The script now also takes the margin from the three settling cycles of each level. The test cases dc_steady_levels and dc_late_decision_while_settling hold each level's count steady, so decisions move only after the steps. Both give the expected margin. The next full run gave margins of 1.11 to 2.47 ns at every corner.
