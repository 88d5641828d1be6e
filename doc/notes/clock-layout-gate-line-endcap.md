# Clock gate input lines need a Metal2 endcap past the gate via

## Symptom
The first DRC of the drawn clock (`signoff run signoff/nikspread_clock.toml --only drc,lvs`) gave four M2.c1 errors (minimum Metal2 endcap enclosure of Via1) at the gate vias of the four inverters. The report listed (1.47, 2.82), (6.5, 2.82) and (11.88, 2.82) um in the cell, and the fourth is the via of the single-finger inverter at (14.92, 2.82) um. LVS matched in the same run.

## Cause
Each input line in the gate band ran on Metal2 from the driving output line and stopped at the centre of the Via1 that lands on the gate link. The line is 0.3 um wide, so the via had enough enclosure across the line but none along it, where the kit asks for an endcap.

## Fix
`layout/nik_clock.tcl` runs every input line 0.15 um past the centre of its gate via. The next run of the same command gave zero DRC errors and an LVS match of 10 devices and 5 ports.
