# Threshold deck: SR latches at their metastable point

## Symptom
With the time step resolved (see the note on the model agreement at ff_cold), macro_dc at ff_cold still gave 1.0 and 2.6 counts of agreement, and every slice-level whose decision differed went the same way: the transistors decided low where the model, placed at the threshold deck's thresholds, decided high. A common offset fitted to the macro deck's decisions against the threshold deck's thresholds came to +1.5 to +3 mV in both seeds.

## What was run
The threshold search at ff_cold, seed 2, code 8, trtol=1, extracted tile, outside CI:
- one cycle from the operating point, as the deck ran: the reference;
- three cycles at each level, reading the third: thresholds 2.6 mV higher on average, 3.1 mV rms apart;
- one cycle with each SR latch held low by .ic in the transient's operating point: 0.3 mV from the three-cycle search on average, 0.9 mV rms apart;
- one cycle with each SR latch held high: 1.0 mV above the three-cycle search on average.

A probe of the deck at one level showed the cause. At the operating point both outputs of every slice's NOR latch sit near 0.66 V, its metastable point, since both its inputs rest low in reset. Through the latch and the line buffer the 64 slices then draw 6.6 mA more than in the running macro, and the supply at the macro pin sags by 1.3 mV (1.3185 V against 1.3198 V after the first cycle). The preamplifier outputs follow the supply.

## Cause
The direct solution of the operating point fails on the bistable latches and ends in gmin stepping, which leaves each undriven latch at its balanced point. The macro deck never sees that state after its first cycle, so the two decks differed by a common offset.

## Fix
nik::bench::latch_states writes an .ic line for each slice's latch (q low, qb at the supply) into the threshold deck, under the extracted tile's names or the schematic's, and fails when it finds neither. The transient's operating point then starts from the state after a low decision. Held low, the latches put the thresholds within 0.3 mV of the running state; held high, 1.0 mV above it, which is the hysteresis that a slice's previous decision gives it.

The operating point with the latches held takes longer in gmin stepping under ngspice's default sparse solver: a search step at ff_cold cost 23 to 34 s against 13 to 15 s, three steps of each run side by side. Leaving out noopiter, adding the same values as .nodeset, or holding the comparators' outputs too made it slower still (30, 36 and 34 s for the first step), and .nodeset alone left the latches at their balanced point. With KLU as the linear solver (`.option klu`) a step costs 13 to 16 s again, and the search gave the same 64 thresholds to the last digit as with the sparse solver, so the threshold deck uses KLU.
