# Slice top after a band reorder

After the comparator tracks were reordered to shorten the latch nets, LVS found clk shorted to vss and vdd shorted to vss. `slice` in `layout/nik_tile.tcl` returned its top as a fixed track plus 0.5 um, first outp and then qb, and neither was still the highest track of the top band, so the next slice or the clock driver was drawn over it. `slice` now returns the top that `band` reports for its last band, and track order can change freely.
