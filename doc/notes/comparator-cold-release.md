# Unresolved slices at ss_cold with the drawn tile

## Symptom
With the mirrored-clock tile and preamplifier loads of 18.4 um, macro_dc at ss_cold left 164 and 241 slice-cycles unresolved over the two seeds (`signoff sim signoff/nikspread.toml macro_dc --corner ss_cold`, extracted tile), where none is allowed. The mean counts were still monotonic and the setup margin at the counter was 0.23 ns. The failing slices were those whose threshold lay within a few millivolts of a level, at every cycle of that level.

## Cause
Waveforms of a failing slice showed both latch outputs held near 0.08 V for 1.5 ns after the clock edge, and the winner reaching only 0.43 V when the clock fell. The preamplifier output rested at 0.52 V at ss, 1.08 V and 0 C, near the threshold of the comparator's input pair, so the first stage discharged its outputs slowly and the reset devices kept pulling the latch outputs down against the latch.

## Fix
The preamplifier loads were shortened from 18.4 to 16.6 um, which lifts their output to 0.57 V at ss_cold. The tile's clock-to-output delay at ss_cold fell from 1.80 to 1.31 ns, and the gain at ff_cold still holds 1.54 over the row's eight samples. The loads could not be shortened further, because the gain follows the drop across them and the same 1.5 floor binds at ff_cold.

## Second fix
With the 16.6 um loads, `.ci/run` on a clean clone still found 9 unresolved slice-cycles at ss_cold in seed 2, all in one slice whose threshold lay at a DC level, where its latch outputs stood near 0.5 V when the clock fell. The comparator's input pair was then doubled to 2 um, which gives the first stage twice the current at the same gate drive. `signoff sim signoff/nikspread.toml macro_dc --corner ss_cold` (extracted tile, both seeds) then gave no unresolved slice-cycle and a setup margin of 1.05 to 1.28 ns, and tile_delay at ss_cold gave 1.20 ns. The other corners of macro_dc were not rerun with the wider pair.

## Status
Fixed at ss_cold. `.ci/run` on a clean clone of the commit with the 2 um pair gave no unresolved slice-cycle at any corner or seed. After the preamplifier's input pair was widened (see the note on the gain ratio at ss_cold), `signoff sim signoff/nikspread.toml macro_dc --corner ss_cold` (extracted tile, both seeds) again gave none, with a smallest rise of 1 count and a setup margin of 1.48 to 1.56 ns, and tile_delay at ss_cold gave 1.15 ns.
