# Tile power lines at short load resistors

With the loads shortened from 36.8 to 18.4 um, the tile shorted vip and vin to vdd and both references to vss, and DRC reported M4.e next to the ntail lines. `layout/nik_tile.tcl` placed the Metal4 vdd and vss lines 1 and 2 um beyond the resistor ends, while the input, reference and ntail lines sit at fixed places between 10 and 12.8 um from the centre, so half a load of 9.63 um put the power lines on top of them. The power lines now go outside whichever is wider, the resistors or the outermost side line, and the tile passes DRC and LVS for loads from 15 to 40 um.
