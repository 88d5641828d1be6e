# Tile input lines shielded from the references

The extracted tile coupled vin to vrp and vip to vrn by 10.1 fF each, and each input to the other reference by 2.5 fF, so a 100 mV input step moved the references by about 1.6 mV in the kickback bench. In `layout/nik_tile.tcl` each Metal4 input line ran 1 um from a reference line over the whole tile, and in every preamplifier gate band the input track lay next to the reference track. A grounded Metal4 shield now runs between each input line and the references, which move out by 1 um, and ntail takes the middle track of the gate band, reaching out to the input drops. The input lines end at the last slice, below the straps, and vss tracks close the strap band on both sides, which evens out vrp and vrn. Each input now couples 0.40 fF to each reference, with vrp and vrn at 62.03 fF each.
