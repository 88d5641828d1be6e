Nikspread macro tone
* 80 mV peak differential at INP - INN, 13 cycles in 64 samples, split code 8.

.include bench/nik_supplies.spice
.include analog/nik_array.spice
.include analog/nik_core.spice
.include analog/nik_core_loads.spice
.include analog/nik_counter_cosim.spice
.include analog/nikspread.spice

.model nik_counter_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nik_counter.vvp"]

* timing: first sample at 5 ns, 2 cycles of reset and pipeline fill
.param tclk=5n tfirst=5n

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

* tone, 160 mV peak source difference behind 50 ohm a side
.param ftone={13/64/tclk} apeak=80m
vinp inp_src 0 sin(0 {apeak} {ftone})
rinp inp_src inp 50
vinn inn_src 0 sin(0 {-apeak} {ftone})
rinn inn_src inn 50

* relax the tolerance for the long run
* The same whole macro in macro_dc did not finish within 30 minutes on one core at reltol=1e-4.
* Counts are logic levels, and the slice bench resolves thresholds at the tight tolerance.
* KLU solves the same equations as the default sparse solver in less time, as in macro_dc.
.option reltol=1e-3 klu

.control
* save the decisions, both comparator outputs of every slice, clocks and count
save v(vdd) v(tp) v(tn) v(inp) v(inn) v(vrefh) v(vrefl) v(ibias)
save vmeas_vdd#branch vmeas_refh#branch vmeas_refl#branch vmeas_bias#branch v(clk) v(clkd) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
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
* 2 preamble cycles, 16 settling, 64 counted and 2 of latency after the first sample at 5 ns
* The largest step is 500 ps, not the 100 ps that the print step would set: between the clock
* edges the circuit moves slowly, and near them the truncation error sets the step. In
* core_levels at tt this took 6 % off the run and left every count the same.
tran 100p 425n 0 500p
rusage time

* average analog power over the counted samples
let power = v(vdd)*i(vmeas_vdd) + v(vrefh)*i(vmeas_refh) + v(vrefl)*i(vmeas_refl) + v(ibias)*i(vmeas_bias)
meas tran power_avg avg power from=95n to=415n
let analog_power_mw = 1000*power_avg
print analog_power_mw

* write the raw time points, the post script interpolates
set wr_singlescale
set wr_vecnames
wrdata samples.txt all
.endc

.end
