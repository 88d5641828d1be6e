# Kit MOS generator vias fail DRC on small devices

## Symptom
A 0.3 by 0.13 um sg13_lv_nmos from `magic::gencell` with its default via settings gives M1.b, M2.b and V1.b errors in the kit's KLayout deck: the Via1 and Metal2 pads on drain, source and gate sit closer than 0.22 um (Via1) and 0.21 um (Metal2).

## Fix
`layout/nik_tile.tcl` draws every MOS with `viasrc 0 viadrn 0 viagate 0` and a gate contact on one side only (`topc` or `botc` 0), and places its own Via1 pads: drain and source below or beyond the channel, the gate on the free contact. The tile is then clean.
