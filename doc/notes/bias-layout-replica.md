# Drawn replica tail bias

## Design
`layout/nik_bias.tcl` draws the replica in two rows centred on one axis. The 16 replica tails (4 by 1 um) are in the lower row at a pitch of 2.4 um, and the 32 replica input devices (0.6 by 0.13 um) are in the upper row at a pitch of 1.2 um. Each row has a dummy of the same size at each end, with gate, drain and source on vss. Neighbouring devices swap drain and source, so a gradient along a row acts on both orientations alike. Every input gate drops from one vcm track under the row, and every tail gate from one ntail track under its own row. A substrate tap strip runs under each row. Two Metal4 links at the row ends join the replica source (sr) of the two rows. The 25 by 25 um line capacitor (xc1) stands to the right of the rows. Its top plate is reached from the ntail track through a Metal5 island and TopMetal1, and its bottom plate from the right vss line under it.

| Figure | Value |
|---|---|
| Size (script bounding box) | 74.6 by 29.3 um |
| MIM area | 625 um2, one cap_cmim unit |
| Devices matched by LVS | 49 (32 input devices, 16 tails, xc1) |

You build it with `make layout DRAWN=nik_bias` and sign it off with `signoff run signoff/nikspread_bias.toml -j 2`.

## Results
Phase margin of the loop (`bench/bias_loop.sp`, extracted nik_bias, schematic ladder and preamplifiers, run of `signoff run signoff/nikspread_bias.toml -j 2`):

| Corner | Phase margin (deg) | Loop gain (dB) | Tail gate (V) |
|---|---|---|---|
| tt | 87.9 | 44.9 | 0.334 |
| ss_hot | 88.2 | 39.6 | 0.301 |
| ss_cold | 87.8 | 39.7 | 0.347 |
| ff_cold | 88.2 | 44.3 | 0.396 |

The schematic gives 87.9 deg at tt as well (`signoff sim signoff/nikspread.toml bias_loop --corner tt`), so the extracted wiring moves the figure by under 0.1 deg there. The other corners were not run on the schematic.

## Dummies
The schematic holds no dummy. LVS drops the four dummies because each has its drain and source on the same net, so they need no schematic lines.

## Problems met
Magic moved the vss port label from Metal4 onto a Via3 where it first sat over a track drop. The label is now placed on the vss line below the lowest track, clear of any via.

## Planted fault
`tests/faults/bias_tail_off_line.patch` leaves out the gate stub of tail mt9. LVS catches it, because the layout then has one net more than the schematic, the floating gate of that tail.
