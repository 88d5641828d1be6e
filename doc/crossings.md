# Crossings of the corners

Nikspread's rows are judged at four locked corners: tt, ss_hot, ss_cold and ff_cold. The specified ranges of 1.08 to 1.32 V and 0 to 100 C also allow crossings that none of these corners reaches, such as fast transistors that run hot at the low supply, or resistors and capacitors at the opposite corner to the transistors. Before the corners count as closed, you run each block's shortest bench once at these crossings. The runs are kept out of CI and no row judges them, so this page compares every figure with its limit and budget.

## Corners

| Corner | MOS | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low | ss | 1.08 V | 0 C | wcs |
| ff_hot_low | ff | 1.08 V | 100 C | bcs |
| ss_bcs | ss | 1.08 V | 0 C | bcs |
| ff_wcs | ff | 1.32 V | 0 C | wcs |

ss_cold_low is the locked ss_cold corner under its crossing name. The bipolar corner follows the MOS one, although no block uses a bipolar device.

## Running them

Run all of them, three at a time:

```
make -j3 crossings
```

Each run is one `signoff sim bench/crossings.toml BENCH --corner CORNER --samples 0`, and the slice bench runs a second time with `--samples 16`. Every run writes its console output to `build/crossings/BENCH.CORNER.log` and its decks and logs to the folder of the same name. A failed run is logged and the others go on.

`bench/crossings.toml` holds the four corners and no rows. It includes `signoff/nikspread.blocks.toml`, the file of cells, benches and simulator options that the sign-off configuration includes too, so both always simulate the same blocks. It lies outside `signoff/` so that CI does not run it.

| Bench | Blocks it covers |
|---|---|
| preamp | nik_preamp, nik_bias |
| bias_loop, bias_start | nik_bias |
| slice | nik_preamp and nik_comparator, the threshold |
| tile_delay | nik_comparator, nik_clkdrv, nik_clock |
| tile_kick | nik_tile, nik_ladder |
| noise | nik_input, nik_ladder |

## Results

Every figure below comes from the runs that `make -j3 crossings` makes, each run on 2026-12-23 with the sources of commit 6fae94c, which last changed this page. They were not run again after the capacitors were resized and the periphery was drawn: `bench/crossings.toml` now takes the drawn input network, ladder, bias and clock extracted, as the macro configuration does, and these figures are from their schematics. The preamp and tile_kick runs were repeated after a fix to how those benches refuse a failed measure, which left their figures unchanged. In tile_delay, tile_kick and noise the tile is the netlist extracted from its layout, as the layout key in both configurations sets it. All other blocks are schematics, in these benches and in the others. Mismatch is off except in the 16-sample slice runs, which use signoff's fixed seeds. The tables leave out the intermediate measures that a bench prints on its way, such as edge times and bisection points, which stay in the run logs.

A limit comes from the Nikspread specification limits or from a row of the sign-off configuration. A budget comes from Nikspread architecture, section Blocks and budgets.

### preamp

The run is `signoff sim bench/crossings.toml preamp --corner CORNER --samples 0`, with the schematic.

| Figure | ss_cold_low | ff_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| preamp_gain | 2.64 | **1.30** | 1.90 | 2.58 | 1.5 to 3 |
| gain_ratio | 1 | 1 | 1 | 1 | |
| bandwidth_mhz | 382 | 633 | 516 | 350 | at least 300 |
| current_shift_pct | 2.58 | 1.76 | 5.28 | 0.94 | at most 10 |
| gain_shift_pct | 3.21 | 0.94 | 4.32 | 2.12 | at most 10 |
| ratio_shift_pct | 0 | 0 | 0.05 | 0 | at most 5 |

### bias_loop

The run is `signoff sim bench/crossings.toml bias_loop --corner CORNER --samples 0`, with the schematic.

| Figure | ss_cold_low | ff_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| tail_gate (V) | 0.396 | 0.252 | 0.396 | 0.301 | |
| replica_source (V) | 0.122 | 0.210 | 0.122 | 0.210 | |
| loop_gain_db | 44.3 | 28.5 | 44.3 | 39.6 | at least 26 |
| unity_mhz | 45.1 | 40.8 | 47.9 | 50.5 | |
| phase_margin_deg | 87.8 | 90.2 | 87.7 | 88.3 | at least 60 |

### bias_start

The run is `signoff sim bench/crossings.toml bias_start --corner CORNER --samples 0`, with the schematic.

| Figure | ss_cold_low | ff_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| steady_ua | 6.99 | 7.36 | 7.06 | 7.23 | |
| ibias_settle_ns | 994 | 993 | 994 | 993 | at most 2000 |
| supply_settle_ns | 935 | 903 | 930 | 885 | at most 2000 |
| start_error_pct | 0.00004 | 0 | 0 | 0.00001 | at most 1 |

### slice

The runs are `signoff sim bench/crossings.toml slice --corner CORNER --samples 0` and the same with `--samples 16`, with the schematic.

| Figure | ss_cold_low | ff_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| offset_mv, no mismatch | -0.39 | 0.39 | -0.39 | -0.39 | |
| repeat_shift_uv, no mismatch | 0 | 0 | 0 | 0 | at most 1 in the bench |
| offset_mv, sigma of 16 samples | 29.3 | 41.3 | 31.6 | 29.1 | 25 to 60, budget 32 to 50 |
| offset_mv, range of 16 samples | -53.5 to 39.5 | -78.5 to 76.2 | -58.2 to 48.0 | -55.1 to 43.4 | |
| repeat_shift_uv, largest of 16 samples | 0.3 | 0.0 | 0.0 | 0.2 | at most 1 in the bench |

The limit of 25 to 60 mV applies to the sigma of 64 samples. The sigma of 16 samples is uncertain by about 18 %, so 29.1 and 29.3 mV at ff_wcs and ss_cold_low say only that the spread there lies near the bottom of the 32 to 50 mV budget, where the preamplifier gain is highest. The bisection stops at 0.78 mV, so the nominal threshold reads plus or minus 0.39 mV wherever it lies within 0.78 mV of zero.

### tile_delay

The run is `signoff sim bench/crossings.toml tile_delay --corner CORNER --samples 0`, with the extracted tile.

| Figure | ss_cold_low | ff_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| clk_to_q_ns | 1.15 | 0.72 | **1.37** | 0.43 | at most 2.0, budget 1.2 |

### tile_kick

The run is `signoff sim bench/crossings.toml tile_kick --corner CORNER --samples 0`, with the extracted tile.

| Figure | ss_cold_low | ff_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| vrp_settled (V) | 0.76982 | 0.76978 | 0.76979 | 0.76997 | |
| vrn_settled (V) | 0.73018 | 0.73022 | 0.73021 | 0.73033 | |
| peak_vrp_mv | 0.259 | 0.605 | 0.500 | 0.610 | |
| peak_vrn_mv | 0.289 | 0.613 | 0.495 | 0.639 | |
| kick_vrp_mv | 0.123 | 0.190 | 0.134 | 0.229 | |
| kick_vrn_mv | 0.117 | 0.184 | 0.130 | 0.218 | |
| kick_diff_mv | 0.006 | 0.007 | 0.005 | 0.011 | |
| kickback_mv | 0.123 | 0.190 | 0.134 | 0.229 | at most 2.0, budget and stretch 1.0 |

### noise

The run is `signoff sim bench/crossings.toml noise --corner CORNER --samples 0`, with the extracted tile.

| Figure (uV rms) | ss_cold_low | ff_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| termination_uv | 28.1 | 31.5 | 26.9 | 28.1 | |
| hand_termination_uv | 27.5 | 32.1 | 27.5 | 27.5 | |
| rppd_uv | 19.8 | 23.1 | 19.8 | 19.8 | |
| hand_rppd_uv | 19.4 | 22.7 | 19.4 | 19.4 | |
| vrp_uv | 21.5 | 27.5 | 23.6 | 20.8 | budget 40 |
| vrn_uv | 21.5 | 27.5 | 23.6 | 20.2 | budget 40 |
| ladder_uv | 30.0 | 38.3 | 32.9 | 28.6 | |
| common_uv | 41.1 | 49.6 | 42.5 | 40.1 | at most 200, budget 80 |

## What misses at the crossings

The preamplifier's gain falls to 1.30 at ff_hot_low, under the row limit and budget of 1.5. Its load resistors are at their low corner and lower still at 100 C, while the input pair's transconductance at its fixed current falls with temperature. The gain follows the drop across the loads, which spans about 2:1 over the resistor corners and the temperature range, as wide as the budget itself. Doubling the input pair's width, for the tail's sake at ss_cold, raised it from 1.16, and the miss stays listed in the pending list. Every other preamplifier and bias figure holds at every crossing.

At ss_bcs the clock-to-output delay is 1.37 ns, under the 2.0 ns limit that the specification sets at ss_hot but over the comparator's 1.2 ns budget. The cause is not isolated. There the preamplifier output rests at 0.77 V with a gain of 1.90, where ss_cold_low has 0.57 V and 2.64 and gives 1.15 ns. The miss of the budget stays listed, and the row `tile_toggle` holds the delay under 2.0 ns at the four locked corners.

A first drawing of the tile coupled clk and clkb unequally into the two sides of every differential node. It gave every slice a common offset of 10 to 20 mV, so that at ff_hot_low and ff_wcs no slice followed the 5 mV input of tile_delay. The clock lines were then drawn as pairs mirrored about the slice axis, and every crossing now gives a delay.

The slice spread holds the 25 to 60 mV limit at every crossing, but at ff_wcs and ss_cold_low its sigma of 16 samples, 29.1 and 29.3 mV, lies under the 32 to 50 mV budget. The wider input pair lowered the spread by about a fifth, and the four locked corners give 32.4 to 43.0 mV over 64 samples. The budget miss stays listed in the pending list.

The bias loop and its start-up, the kickback and the common noise hold their limits and budgets at every crossing.
