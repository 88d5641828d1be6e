# Slice gain ratio and noise for the model

## Symptom
The first run of the slice deck that gives the model its parameters (`bench/nik_slice_model.sp`, tt, schematic, no mismatch) printed a gain ratio of -1.008 and an input-referred slice noise of 1.20 mV rms.

## Cause
The split is set by two series sources, each between its tree output and its reference gate. A positive value on the source of VRP lowers the gate, so the split was applied with the wrong sign and the balance point moved the wrong way. The noise was integrated from the input-referred density, which ngspice forms by dividing the output density by the gain at each frequency. Past the preamplifier's pole that gain falls and the referred density rises, although the comparator never sees that part of the spectrum.

## Fix
The deck now drives the VRP source negative and the VRN source positive, with a comment on the orientation, and reads a gain ratio of 0.992 at tt. The noise is the output noise integrated over 1 kHz to 1 GHz divided by the low-frequency gain, which the deck takes from the same DC sweep (2.06 at tt). The slice noise is now 0.90 mV rms at tt. It covers the preamplifier alone, because ngspice has no periodic noise analysis for the clocked comparator.

## Status
Fixed. The model bench prints `gain_ratio` and `slice_noise_uv` at every corner and sample, and its figures name the run that made them.
