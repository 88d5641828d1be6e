# Reference ladder layout

`layout/nik_ladder.tcl` draws the ladder of `analog/nik_ladder.spice` from the kit's generators. You build it with `make layout DRAWN=nik_ladder`, which writes `build/layout/nik_ladder.gds` and the Magic cells in `build/layout/nik_ladder/`.

## Floorplan

The 30 rppd segments (4 by 0.76 um) lie in one row at a pitch of 6 um, each turned the same way so that current flows along the row. A dummy segment at each end has both contacts tied to the nearest ladder end (vrefl or vrefh), so LVS drops it and the schematic needs no dummy devices. Tap k sits at x = (k − 15) × 6 um, which puts vcm on the axis of the block. Each tap joins the facing contacts of its two segments on a Metal2 and Metal3 plate and rises on its own Metal4 line.

Above the row, four switch rows hold the two transmission-gate trees, one row for each split bit. The VRP tree (taps 15 + k) lies right of the axis and the VRN tree (taps 15 − k) is its mirror image on the left, so both lines see the same wiring and the same switches at every code. Every row has its nMOS gates up, a gate band of three Metal3 tracks (sn, sp, sn) and its pMOS gates down, with a substrate tap strip below and a well tap strip above. Inputs arrive and outputs leave on Metal4 lines, and each row's Metal3 tracks only join pins to those lines.

The code buffers sit at the right end of the switch rows, one inverter pair in each row, beyond the right dummy. Each line's decoupling is three cap_cmim units of 30 by 30 um above the trees, VRP on the right and VRN mirrored on the left. Top plates are fed from the tree output through a TopMetal1 strap, and bottom plates go to vss through a Metal5 strap along their top edge.

| Port | Layer | Place |
|---|---|---|
| vrefl, vrefh | Metal3 | outer contact of the left and right dummy |
| split0 to split3 | Metal3 | right edge, gate band of levels 0 to 3 |
| vrp, vrn | Metal4 | tree output lines below the capacitors |
| vcm | Metal4 | centre tap line on the axis |
| vdd, vss | Metal4 | supply lines at the right end (also at the left end) |

## Results

The block is 208.1 by 85.4 um (17,765 um²) and holds 5,400 um² of MIM. The extraction gives vrp 22.11 fF and vrn 22.31 fF of wiring to vss, and 1.4 fF between them across the gap of the two capacitor arrays.

`signoff run signoff/nikspread_ladder.toml -j 2` passes with zero DRC errors and an LVS match. The row `ladder_noise` (noise bench, extracted ladder with the other blocks as schematics) gives:

| Corner | common_uv |
|---|---|
| tt | 44.97 |
| ss_hot | 49.41 |
| ss_cold | 42.18 |
| ff_cold | 42.75 |

The limit is 200 uV. At tt the schematic ladder gave about 45 uV, and the extracted ladder gives vrp 24.29 uV and vrn 24.24 uV.

The split bench was run at tt in a copy of the project whose macro configuration names the ladder's layout. The extracted ladder gives the same split as the schematic (4.951 mV at code 1, 74.258 mV at code 15) and a third-harmonic reduction of 7.85 dB.
