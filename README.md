# Nikspread

Nikspread is a hard macro for a processor die that watches AC noise on the core supply grid. It is a 200 MS/s stochastic flash digitizer on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 100 C) and reports a registered count from 0 to 64 every cycle.

Sixty-four slices compare the differential input with a shared reference. Their thresholds are spread by their own device mismatch, so the count follows the input through the summed threshold density. Thirty-two slices see a reference of +delta and thirty-two see -delta. With delta equal to the threshold spread sigma, the summed density is maximally flat around zero, so the count is used without correction. The principle follows Ham, Matsuoka, Wang and Taniguchi, "Design of a 500-MS/s stochastic signal detection circuit using a non-linearity reduction technique in a 65-nm CMOS process", IEICE Electronics Express 8(6), 2011 (Sections 2 and 3).

## Block diagram

```
 INP --||-- TP --+--------------------------- 16 tiles x 4 slices ---- D[63:0] ---> nik_counter ---> COUNT[6:0]
 INN --||-- TN --+  50 + 50 ohm, centre tap    preamplifier, double-tail    input and output
                 |  to the ladder midpoint     comparator, NOR SR latch     registers on CLKD
 VREFH -- 30-segment rppd ladder -- VREFL      two 16:1 TG trees --- VRP, VRN (group B swapped)
 IBIAS -- nik_bias --- tail gate line ------- all tiles
 CLK ---- nik_clock --- trunk --- 16 leaf drivers (CLK, CLKB)
                    \-- CLKD (0.8 ns after the falling edge of CLK) ---> counter, port
```

| Block | File | Contents |
|---|---|---|
| nik_input | analog/nik_input.spice | coupling cap_cmim (4 x 50 pF a side), 2 x 50 ohm rppd termination, 22 pF centre-tap decoupling |
| nik_ladder | analog/nik_ladder.spice | 30 rppd segments, two binary transmission-gate trees for taps 15 + k and 15 - k, code buffers, 4 pF on each reference line |
| nik_bias | analog/nik_bias.spice | IBIAS diode and the tail gate line |
| nik_preamp | analog/nik_preamp.spice | input pair and reference pair summing at shared rhigh loads |
| nik_comparator | analog/nik_comparator.spice | double-tail latch, NOR SR latch, line buffer |
| nik_clkdrv | analog/nik_clkdrv.spice | tile clock driver, CLK and CLKB for four comparators |
| nik_clock | analog/nik_clock.spice | clock receiver, trunk driver, CLKD delay |
| nik_tile | analog/nik_tile.spice | four slices (A, B, A, B), one clock driver, 0.55 pF on each reference line |
| nik_array | analog/nik_array.spice | 16 tiles |
| nikspread | analog/nikspread.spice | the macro, with the counter co-simulated through d_cosim |
| nik_counter | rtl/nik_counter.sv | ones counter, input and output registers on CLKD, reset synchroniser |

## Ports

| Port | Direction | Function |
|---|---|---|
| INP, INN | analog input | differential input, AC-coupled, 100 ohm differential termination |
| TP, TN | analog, test | slice-side input nodes for DC levels and the trim, left open in operation |
| VREFH, VREFL | analog input | ladder ends, (VREFH + VREFL)/2 = 0.75 V. A difference of 75 mV gives 5 mV of delta per code |
| IBIAS | analog input | bias current sourced into the macro |
| CLK | digital input | 200 MHz sampling clock, 50 +- 5 % duty cycle. The slices sample on its rising edge |
| SPLIT[3:0] | digital input | split code k, delta = k (VREFH - VREFL)/15. Code 0 gives no split |
| RST_N | digital input | counter reset, active low, released through two flip-flops on CLKD |
| COUNT[6:0] | digital output | registered count, 0 to 64. It changes after each rising edge of CLKD |
| CLKD | digital output | counter clock, rising about 0.8 ns after the falling edge of CLK. Capture COUNT on its rising edge |
| VDD, VSS | supply | analog supply and ground |
| VDDD | supply | counter supply, equal to VDD |

The count of the sample taken at a rising edge of CLK appears on COUNT after the second rising edge of CLKD that follows that CLK edge. The first three counts after the release of RST_N are not valid.
