# Noise bench time-out beside the macro's first round

## Symptom
In the clean-clone CI run of e8dd08a the input and ladder configurations failed their rows: every noise run "had not finished after 2 minutes". The same runs take 40 to 60 s when they are alone (`signoff run signoff/nikspread_input.toml -j 1`: 158 s for the four corners).

## Cause
The block configurations run beside the macro configuration, whose first round keeps 14 ngspice processes going on the 8 cores, and each block configuration starts its own runs as well. A deck that needs a core for a minute then takes several minutes of wall time, and the noise bench's 2-minute limit was set from runs on a quiet machine.

## Fix
The noise bench's `minutes` is 10 in the input, ladder and macro configurations, and the input's AC bench has 5. The limit only stops a run that hangs, so it bounds wall time and leaves every figure as it was.
