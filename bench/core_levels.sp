Nikspread assembled core DC levels
* Four differential levels on TP/TN, -150, -40, +40 and +150 mV, split code 8.
* Each level is held 1 cycle and counted for 2. INP and INN are left open.

.include bench/nik_supplies.spice
.include analog/nik_counter_cosim.spice

.model nik_counter_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nik_counter.vvp"]

* timing: first sample at 5 ns, 2 cycles of reset and pipeline fill, 3 cycles a level
.param tclk=5n tfirst=5n preamble=2 per_level=3

* core
* The macro's script joins the tail line to IBIAS beside the bias, so the deck joins them too.
xcore inp inn tp tn vrefh vrefl ibias clk split3 split2 split1 split0
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47
+ d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63
+ clkd vrp vrn ibias clkt vdd 0 nik_core

* ones counter, co-simulated
xcounter clkd rst_n
+ d63 d62 d61 d60 d59 d58 d57 d56 d55 d54 d53 d52 d51 d50 d49 d48
+ d47 d46 d45 d44 d43 d42 d41 d40 d39 d38 d37 d36 d35 d34 d33 d32
+ d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ count6 count5 count4 count3 count2 count1 count0 nik_counter_cosim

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
.param ramp=100p
.param tl1={tfirst+(preamble+per_level-0.5)*tclk}
.param tl2={tl1+per_level*tclk}
.param tl3={tl2+per_level*tclk}
vtp tp_src 0 pwl(0 {vref_mid-150m}
+ {tl1} {vref_mid-150m} {tl1+ramp} {vref_mid-40m}
+ {tl2} {vref_mid-40m} {tl2+ramp} {vref_mid+40m}
+ {tl3} {vref_mid+40m} {tl3+ramp} {vref_mid+150m})
rtp tp_src tp 50
vtn tn_src 0 pwl(0 {vref_mid+150m}
+ {tl1} {vref_mid+150m} {tl1+ramp} {vref_mid+40m}
+ {tl2} {vref_mid+40m} {tl2+ramp} {vref_mid-40m}
+ {tl3} {vref_mid-40m} {tl3+ramp} {vref_mid-150m})
rtn tn_src tn 50

* tolerances of the macro deck, whose comments give the reasons
.option reltol=1e-3 trtol=1 klu

.control
* save the decisions, both comparator outputs of every slice, every tile's clock and the count
save v(vdd) v(tp) v(tn) v(clk) v(clkd) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  save d{$i}
end
foreach t 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save xcore.xarray_xt{$t}_clk
  foreach s 0 1 2 3
    save xcore.xarray_xt{$t}_xc{$s}_outp xcore.xarray_xt{$t}_xc{$s}_outn
  end
end
save vmeas_vdd#branch

* run to the count of the last sample
* 2 preamble cycles, 12 level cycles and 2 of latency after the first sample at 5 ns
* The largest step is 500 ps, not the 100 ps that the print step would set: between the clock
* edges the circuit moves slowly, and near them the truncation error sets the step. In
* core_levels at tt this took 6 % off the run and left every count the same.
tran 100p 85n 0 500p
rusage time

* average the analog supply's current over the counted cycles, 15 to 75 ns
* The co-simulated counter draws nothing, so VDDD's current comes from the counter's flow.
meas tran vdd_average avg i(vmeas_vdd) from=15n to=75n
let vdd_current_ma = 1e3 * vdd_average
print vdd_current_ma

* write the raw time points, the post script interpolates
set wr_singlescale
set wr_vecnames
wrdata samples.txt all
.endc

.end
