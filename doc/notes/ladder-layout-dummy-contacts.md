# Ladder dummy contacts

## Symptom
The first DRC of `nik_ladder` reported M3.b, M3.c1 and M3.d at the outer contacts of both dummy segments (12 each), and LVS counted 32 rppd against 30, with vrefl and vrefh each holding one extra resistor end.

## Cause
The Metal3 bar that ties each dummy's outer contact to the ladder end was drawn from the inner edge of its Via2 column, so it missed the vias. The vias were left in small Metal3 islands, and each dummy had one end floating, so LVS kept it as a device.

## Fix
The bar now starts beyond the outer edge of the Via2 column. Both ends of each dummy are on vrefl or vrefh, LVS drops the dummies as shorted devices, and DRC is clean.
