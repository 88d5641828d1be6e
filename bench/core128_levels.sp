Nikspread 128-slice core DC levels
* Four differential levels on TP/TN, -150, -40, +40 and +150 mV, split code 8, DEC 0.
* Each level is held 1 cycle and counted for 2. INP and INN are left open.

.include bench/nik_supplies.spice
.include analog/nik_array.spice
.include analog/nik_core128.spice
.include analog/nik_clock128.spice
.include analog/nik_core_loads.spice
.include analog/nik_digital128_cosim.spice
.include analog/nikspread128.spice

.model nik_digital128_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nikspread128_digital.vvp"]

* timing: first sample at 5 ns, 4 cycles of reset and pipeline fill, 3 cycles a level
* The decimator's synchroniser and then each counter's take RST_N through two flops each.
.param tclk=5n tfirst=5n preamble=4 per_level=3

* macro
xmac inp inn tp tn vrefh vrefl ibias clk split3 split2 split1 split0 rst_n
+ dec3 dec2 dec1 dec0
+ count7 count6 count5 count4 count3 count2 count1 count0 sum19 sum18 sum17 sum16 sum15 sum14 sum13 sum12
+ sum11 sum10 sum9 sum8 sum7 sum6 sum5 sum4 sum3 sum2 sum1 sum0 squares26 squares25 squares24 squares23
+ squares22 squares21 squares20 squares19 squares18 squares17 squares16 squares15 squares14 squares13 squares12 squares11 squares10 squares9 squares8 squares7
+ squares6 squares5 squares4 squares3 squares2 squares1 squares0 min7 min6 min5 min4 min3 min2 min1 min0 max7
+ max6 max5 max4 max3 max2 max1 max0 out_toggle
+ clkd vdd vddd 0 nikspread128

* clock, 50 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} {tfirst-25p} 50p 50p {tclk/2-50p} {tclk})
rclk clk_src clk 50

* split code 8, DEC 0 and reset, through 1 kohm
vsplit3 s3 0 {vddd}
vsplit2 s2 0 0
vsplit1 s1 0 0
vsplit0 s0 0 0
rsplit3 s3 split3 1k
rsplit2 s2 split2 1k
rsplit1 s1 split1 1k
rsplit0 s0 split0 1k
rdec3 dec3 0 1k
rdec2 dec2 0 1k
rdec1 dec1 0 1k
rdec0 dec0 0 1k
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
save v(vdd) v(tp) v(tn) v(clk) v(clkd)
foreach b 0 1 2 3 4 5 6 7
  save count{$b}
end
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100 101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120 121 122 123 124 125 126 127
  save xmac.d{$i}
end
foreach r 0 1
  foreach t 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save xmac.xcore.xrow{$r}.xt{$t}.clk
    foreach s 0 1 2 3
      save xmac.xcore.xrow{$r}.xt{$t}.xc{$s}_outp xmac.xcore.xrow{$r}.xt{$t}.xc{$s}_outn
    end
  end
end
save vmeas_vdd#branch

* run to the count of the last sample
* 4 preamble cycles, 12 level cycles and 3 of latency after the first sample at 5 ns
* The largest step is 500 ps, not the 100 ps that the print step would set: between the clock
* edges the circuit moves slowly, and near them the truncation error sets the step. In
* core_levels at tt this took 6 % off the run and left every count the same.
tran 100p 100n 0 500p
rusage time

* average the analog supply's current over the counted cycles, 25 to 85 ns
meas tran vdd_average avg i(vmeas_vdd) from=25n to=85n
let vdd_current_ma = 1e3 * vdd_average
print vdd_current_ma

* write the raw time points, the post script interpolates
set wr_singlescale
set wr_vecnames
wrdata samples.txt all
.endc

.end
