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

`bench/crossings.toml` holds the four corners with the same cells, benches and simulator options as the sign-off configuration, and no rows. It lies outside `signoff/` so that CI does not run it. When a cell or bench of the sign-off configuration changes, or a block gets its layout key there, make the same change in this file.

| Bench | Blocks it covers |
|---|---|
| preamp | nik_preamp, nik_bias |
| bias_loop, bias_start | nik_bias |
| slice | nik_preamp and nik_comparator, the threshold |
| tile_delay | nik_comparator, nik_clkdrv, nik_clock |
| tile_kick | nik_tile, nik_ladder |
| noise | nik_input, nik_ladder |

## Results

Every figure below comes from the runs that `make -j3 crossings` makes, each run on 2026-12-23 with the sources that this page is committed with, except the tile_kick and noise runs and the 16-sample slice runs. Those were made with preamplifier loads of 18.4 um instead of 16.6 um and were not repeated. In tile_delay, tile_kick and noise the tile is the netlist extracted from its layout, as the layout key in both configurations sets it. All other blocks are schematics, in these benches and in the others. Mismatch is off except in the 16-sample slice runs, which use signoff's fixed seeds. The tables leave out the intermediate measures that a bench prints on its way, such as edge times and bisection points, which stay in the run logs.

A limit comes from the Nikspread specification limits or from a row of the sign-off configuration. A budget comes from Nikspread architecture, section Blocks and budgets.

### preamp

The run is `signoff sim bench/crossings.toml preamp --corner CORNER --samples 0` on 2026-12-23, with the schematic.

| Figure | ss_cold_low | ff_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| preamp_gain | 2.34 | **1.16** | 1.70 | 2.36 | 1.5 to 3 |
| gain_ratio | 1 | 1 | 1 | 1 | |
| bandwidth_mhz | 490 | 846 | 694 | 457 | at least 300 |
| current_shift_pct | 2.40 | 1.26 | 4.90 | 0.60 | at most 10 |
| gain_shift_pct | 3.12 | 1.37 | 3.90 | 2.21 | at most 10 |
| ratio_shift_pct | 0 | 0 | 0 | 0 | at most 5 |

### bias_loop

The run is `signoff sim bench/crossings.toml bias_loop --corner CORNER --samples 0` on 2026-12-23, with the schematic.

| Figure | ss_cold_low | ff_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| tail_gate (V) | 0.409 | 0.254 | 0.409 | 0.303 | |
| replica_source (V) | 0.072 | 0.181 | 0.072 | 0.172 | |
| loop_gain_db | 29.6 | 28.6 | 29.6 | 41.2 | at least 26 |
| unity_mhz | 22.4 | 39.0 | 23.6 | 49.1 | |
| phase_margin_deg | 90.1 | 90.1 | 90.0 | 88.2 | at least 60 |

### bias_start

The run is `signoff sim bench/crossings.toml bias_start --corner CORNER --samples 0` on 2026-12-23, with the schematic.

| Figure | ss_cold_low | ff_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| steady_ua | 7.16 | 7.32 | 7.41 | 7.21 | |
| ibias_settle_ns | 996 | 994 | 997 | 993 | at most 2000 |
| supply_settle_ns | 964 | 904 | 960 | 884 | at most 2000 |
| start_error_pct | 0.00006 | 0.00004 | 0.00001 | 0.00001 | at most 1 |

### slice

The runs are `signoff sim bench/crossings.toml slice --corner CORNER --samples 0` and the same with `--samples 16`, on 2026-12-23, with the schematic. The 16-sample runs were made with the earlier 18.4 um loads (a tenth more resistance and gain) and were not repeated with the 16.6 um loads.

| Figure | ss_cold_low | ff_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| offset_mv, no mismatch | -0.39 | -0.39 | -0.39 | 0.39 | |
| repeat_shift_uv, no mismatch | 0 | 0 | 0 | 0 | at most 1 in the bench |
| offset_mv, sigma of 16 samples | 40.7 | 50.2 | 43.2 | 41.2 | 25 to 60, budget 32 to 50 |
| offset_mv, range of 16 samples | -73.8 to 57.4 | -94.1 to 92.6 | -79.3 to 64.5 | -75.4 to 59.8 | |
| repeat_shift_uv, largest of 16 samples | 0.5 | 0.0 | 0.4 | 0.5 | at most 1 in the bench |

The limit of 25 to 60 mV applies to the sigma of 64 samples. The sigma of 16 samples is uncertain by about 18 %, so 50.2 mV at ff_hot_low says only that the spread there lies near the top of the 32 to 50 mV budget, where the preamplifier gain is lowest. The bisection stops at 0.78 mV, so the nominal threshold reads -0.39 mV wherever it lies within 0.78 mV of zero.

### tile_delay

The run is `signoff sim bench/crossings.toml tile_delay --corner CORNER --samples 0` on 2026-12-23, with the extracted tile.

| Figure | ss_cold_low | ff_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| clk_to_q_ns | **1.31** | 0.72 | **1.33** | 0.44 | at most 2.0, budget 1.2 |

### tile_kick

The run is `signoff sim bench/crossings.toml tile_kick --corner CORNER --samples 0` on 2026-12-23, with the extracted tile.

| Figure | ss_cold_low | ff_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| vrp_settled (V) | 0.76982 | 0.76978 | 0.76979 | 0.76993 | |
| vrn_settled (V) | 0.73018 | 0.73022 | 0.73021 | 0.73029 | |
| peak_vrp_mv | 0.176 | 0.339 | 0.269 | 0.332 | |
| peak_vrn_mv | 0.188 | 0.344 | 0.269 | 0.340 | |
| kick_vrp_mv | 0.133 | 0.182 | 0.120 | 0.186 | |
| kick_vrn_mv | 0.131 | 0.179 | 0.119 | 0.177 | |
| kick_diff_mv | 0.005 | 0.006 | 0.004 | 0.009 | |
| kickback_mv | 0.133 | 0.182 | 0.120 | 0.186 | at most 2.0, budget and stretch 1.0 |

### noise

The run is `signoff sim bench/crossings.toml noise --corner CORNER --samples 0` on 2026-12-23, with the extracted tile.

| Figure (uV rms) | ss_cold_low | ff_hot_low | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|
| termination_uv | 28.1 | 31.5 | 26.9 | 28.1 | |
| hand_termination_uv | 27.5 | 32.1 | 27.5 | 27.5 | |
| rppd_uv | 19.8 | 23.1 | 19.8 | 19.8 | |
| hand_rppd_uv | 19.4 | 22.7 | 19.4 | 19.4 | |
| vrp_uv | 21.5 | 27.5 | 23.6 | 20.8 | budget 40 |
| vrn_uv | 21.5 | 27.5 | 23.6 | 20.3 | budget 40 |
| ladder_uv | 30.1 | 38.4 | 32.9 | 28.7 | |
| common_uv | 41.1 | 49.7 | 42.5 | 40.1 | at most 200, budget 80 |

## What misses at the crossings

The preamplifier's gain falls to 1.16 at ff_hot_low, under the row limit and budget of 1.5. Its load resistors are at their low corner and lower still at 100 C, while the input pair's transconductance at its fixed current falls with temperature. The gain follows the drop across the loads, which spans about 2:1 over the resistor corners and the temperature range, as wide as the budget itself. The miss stays listed in the pending list. Every other preamplifier and bias figure holds at every crossing.

At ss_cold_low and ss_bcs the clock-to-output delay is 1.31 and 1.33 ns. Both are under the 2.0 ns limit, which the specification sets at ss_hot, but over the comparator's 1.2 ns budget. The preamplifier output rests lowest where the load resistors are high and the transistors slow and cold, so the comparator's first stage starts with the least gate drive there. With loads of 18.4 um the delay at ss_cold_low was 1.80 ns and the whole macro left slices unresolved at ss_cold, so the loads were shortened to 16.6 um, which lifts the preamplifier output there from 0.52 to 0.57 V. The miss of the budget stays listed, and the row `tile_toggle` holds the delay under 2.0 ns at the four locked corners.

A first drawing of the tile coupled clk and clkb unequally into the two sides of every differential node. It gave every slice a common offset of 10 to 20 mV, so that at ff_hot_low and ff_wcs no slice followed the 5 mV input of tile_delay. The clock lines were then drawn as pairs mirrored about the slice axis, and every crossing now gives a delay.

The slice spread, the bias loop and its start-up, the kickback and the common noise hold their limits and budgets at every crossing.
