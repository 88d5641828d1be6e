Nikspread macro DC levels
* Eight differential levels on TP/TN over +-120 mV, split code 8.
* Each level is held 1 cycle and counted for 10. INP and INN are left open.

.include bench/nik_supplies.spice
.include analog/nik_array.spice
.include analog/nik_core.spice
.include analog/nik_core_loads.spice
.include analog/nik_counter_cosim.spice
.include analog/nikspread.spice

.model nik_counter_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nik_counter.vvp"]

* timing: first sample at 5 ns, 2 cycles of reset and pipeline fill, 11 cycles a level
* One settling cycle is enough. At tt with the extracted tile and two seeds, the mean counts
* after one and after three settling cycles were equal at all eight levels.
.param tclk=5n tfirst=5n preamble=2 per_level=11

* macro
xmac inp inn tp tn vrefh vrefl ibias clk split3 split2 split1 split0 rst_n
+ count6 count5 count4 count3 count2 count1 count0 clkd vdd vddd 0 nikspread

* clock, 50 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} {tfirst-25p} 50p 50p {tclk/2-50p} {tclk})
rclk clk_src clk 50

* split code 8 and reset, through 1 kohm
vsplit3 s3 0 {vddd}
vsplit2 s2 0 0
vsplit1 s1 0 0
vsplit0 s0 0 0
rsplit3 s3 split3 1k
rsplit2 s2 split2 1k
rsplit1 s1 split1 1k
rsplit0 s0 split0 1k
vrst rst_src 0 pwl(0 0 2n 0 2.1n {vddd})
rrst rst_src rst_n 1k

* open INP and INN
* 10 Mohm to ground gives the coupling capacitors a DC path, so the operating point converges.
rinp_open inp 0 10meg
rinn_open inn 0 10meg

* DC levels, 50 ohm a side
* A source difference of twice the level falls by half on the 100 ohm termination.
* Each step comes between a level's last sample and the next level's first.
.param step={120m/3.5} ramp=100p
.param tl1={tfirst+(preamble+per_level-0.5)*tclk}
.param tl2={tl1+per_level*tclk}
.param tl3={tl2+per_level*tclk}
.param tl4={tl3+per_level*tclk}
.param tl5={tl4+per_level*tclk}
.param tl6={tl5+per_level*tclk}
.param tl7={tl6+per_level*tclk}
vtp tp_src 0 pwl(0 {vref_mid-3.5*step}
+ {tl1} {vref_mid-3.5*step} {tl1+ramp} {vref_mid-2.5*step}
+ {tl2} {vref_mid-2.5*step} {tl2+ramp} {vref_mid-1.5*step}
+ {tl3} {vref_mid-1.5*step} {tl3+ramp} {vref_mid-0.5*step}
+ {tl4} {vref_mid-0.5*step} {tl4+ramp} {vref_mid+0.5*step}
+ {tl5} {vref_mid+0.5*step} {tl5+ramp} {vref_mid+1.5*step}
+ {tl6} {vref_mid+1.5*step} {tl6+ramp} {vref_mid+2.5*step}
+ {tl7} {vref_mid+2.5*step} {tl7+ramp} {vref_mid+3.5*step})
rtp tp_src tp 50
vtn tn_src 0 pwl(0 {vref_mid+3.5*step}
+ {tl1} {vref_mid+3.5*step} {tl1+ramp} {vref_mid+2.5*step}
+ {tl2} {vref_mid+2.5*step} {tl2+ramp} {vref_mid+1.5*step}
+ {tl3} {vref_mid+1.5*step} {tl3+ramp} {vref_mid+0.5*step}
+ {tl4} {vref_mid+0.5*step} {tl4+ramp} {vref_mid-0.5*step}
+ {tl5} {vref_mid-0.5*step} {tl5+ramp} {vref_mid-1.5*step}
+ {tl6} {vref_mid-1.5*step} {tl6+ramp} {vref_mid-2.5*step}
+ {tl7} {vref_mid-2.5*step} {tl7+ramp} {vref_mid-3.5*step})
rtn tn_src tn 50

* relax the tolerance for the long run, but not the time step
* At reltol=1e-4 this deck takes about three times as long (77 CPU-minutes at ff_cold). The
* time step is what sets the comparators' decisions near their thresholds: with trtol at its
* default of 7 the threshold deck moved them 9.4 mV rms at ff_cold, and trtol=1 brings them
* within 1 mV of a search at reltol=1e-5. The threshold deck runs at the same tolerance.
* KLU solves the same equations as the default sparse solver in about 30 % less time here: at
* ff_cold, seed 2, 1043 s against 1485 s, with the same decisions at every level except one
* cycle of a slice that sits on its level and decides high in 4 or 5 of its 10 cycles.
.option reltol=1e-3 trtol=1 klu

.control
* save the decisions, both comparator outputs of every slice, clocks and count
save v(vdd) v(tp) v(tn) v(clk) v(clkd) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
save xmac.xcore.xarray.xt0.clk
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  save xmac.d{$i}
end
foreach t 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach s 0 1 2 3
    save xmac.xcore.xarray.xt{$t}.xc{$s}_outp xmac.xcore.xarray.xt{$t}.xc{$s}_outn
  end
end

* run to the count of the last sample
* 2 preamble cycles, 88 level cycles and 2 of latency after the first sample at 5 ns
* The largest step is 500 ps, not the 100 ps that the print step would set: between the clock
* edges the circuit moves slowly, and near them the truncation error sets the step. In
* core_levels at tt this took 6 % off the run and left every count the same.
tran 100p 465n 0 500p
rusage time

* write the raw time points, the post script interpolates
set wr_singlescale
set wr_vecnames
wrdata samples.txt all
.endc

.end
