# Threshold deck over its time budget

## Symptom
The first timing of the threshold deck at tt, two seeds side by side with other work on the machine, took 29 steps and 563 to 616 s at 1 mV, against the architecture's 7 minutes. A step cost about 20 s.

## Cause
Each step is a one-cycle transient from its own operating point. The direct solution of that operating point fails on the bistable SR latches, so every step first spent about 1.8 s on a failed Newton run and then went to gmin stepping. The transient ran to 3 ns with a print step of 10 ps, which ngspice also takes as the largest time step, and the clock edge came 0.5 ns into it. A simulated search on ideal thresholds showed that 29 to 30 steps are the floor at 1 mV over +-256 mV, because once the four intervals of a tile no longer overlap each step narrows only one slice.

## Fix
The deck sets `noopiter`, so each operating point goes to gmin stepping at once (4.0 s instead of 5.9 s), the clock edge comes at 0.1 ns and the decisions are read at 2.4 ns with a 50 ps print step. A step now takes 10 to 15 s, depending on what else runs, so the 1 mV search of macro_dc takes about 5 minutes and the 3 mV search of the model bench about 4.

## Status
Fixed. The README's CPU-time table gives the measured time of each bench in CI.
