# Tile clock lines mirrored about the axis

The extracted tile gave every slice a systematic offset of 10 to 20 mV, and the tile_delay bench failed to toggle at ±5 mV at several corners while the schematic toggled. In `layout/nik_tile.tcl` the Metal5 clock lines ran beside the axis, clk at x = +1 and clkb at x = −1, and the clock tracks in each slice were one-sided, so the p side of each differential node coupled more to clk and the n side more to clkb: 85 against 52 aF to clk on a0p and a0n, and 464 against 256 aF on the latch outputs. clk and clkb now each run as a pair of lines mirrored about the axis, at ±0.7 and ±2.4 um around clkt, every slice drops onto its clock tracks from both lines, and the latch outputs lie between two vss tracks in the gate band, away from the clock tracks. The two sides of a0, the first-stage outputs and the latch outputs now differ by at most 1.3 aF in their coupling to each clock, or 2.7 aF for xc1_fn and xc1_fp next to the clock driver, and every slice toggles at ±5 mV with a clock to output of 0.70, 1.15 and 0.46 ns at tt, ss_hot and ff_cold; this costs 4.2 um of tile height and about 1 fF more on each latch output.
