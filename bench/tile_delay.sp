Nikspread tile clock to output

.include bench/nik_supplies.spice

* tile, clock and the blocks around them
* A configuration supplies its own cells in place of these copies: the models configuration
* every block, the clock configuration the drawn clock alone.
.include analog/nik_tile.spice
.include analog/nik_preamp.spice
.include analog/nik_comparator.spice
.include analog/nik_clkdrv.spice
.include analog/nik_ladder.spice
.include analog/nik_bias.spice
.include analog/nik_clock.spice

* timing: first sample at 5 ns, decisions measured on cycles 3 to 6
.param tclk=5n tfirst=5n overdrive=5m
.csparam vhalf={vdd/2}
.csparam tperiod={tclk}

* tile under test
xtile vip vin vrp vrn ntail clkt d0 d1 d2 d3 vdd 0 nik_tile

* reference at code 0, both lines on the ladder midpoint through the trees
xladder vrefh vrefl split3 split2 split1 split0 vrp vrn vcm vdd 0 nik_ladder
vsplit s0 0 0
rsplit3 s0 split3 1k
rsplit2 s0 split2 1k
rsplit1 s0 split1 1k
rsplit0 s0 split0 1k

* bias, with the tail line joined to the replica's drain
xbias ibias vcm ntail 0 nik_bias
rline ibias ntail 200

* clock, 50 ps edges through 50 ohm into the receiver and trunk
vclk clk_src 0 pulse(0 {vdd} {tfirst-25p} 50p 50p {tclk/2-50p} {tclk})
rclk clk_src clk 50
xclock clk clkt clkd vdd 0 nik_clock
cw_trunk clkt 0 60f
cw_clkd clkd 0 100f

* other 15 leaf drivers on the trunk
* Each stands in for a tile, with the clock lines of its four comparators as 20 fF.
xleaf1 clkt lc1 lb1 vdd 0 nik_clkdrv
xleaf2 clkt lc2 lb2 vdd 0 nik_clkdrv
xleaf3 clkt lc3 lb3 vdd 0 nik_clkdrv
xleaf4 clkt lc4 lb4 vdd 0 nik_clkdrv
xleaf5 clkt lc5 lb5 vdd 0 nik_clkdrv
xleaf6 clkt lc6 lb6 vdd 0 nik_clkdrv
xleaf7 clkt lc7 lb7 vdd 0 nik_clkdrv
xleaf8 clkt lc8 lb8 vdd 0 nik_clkdrv
xleaf9 clkt lc9 lb9 vdd 0 nik_clkdrv
xleaf10 clkt lc10 lb10 vdd 0 nik_clkdrv
xleaf11 clkt lc11 lb11 vdd 0 nik_clkdrv
xleaf12 clkt lc12 lb12 vdd 0 nik_clkdrv
xleaf13 clkt lc13 lb13 vdd 0 nik_clkdrv
xleaf14 clkt lc14 lb14 vdd 0 nik_clkdrv
xleaf15 clkt lc15 lb15 vdd 0 nik_clkdrv
cleaf1 lc1 0 20f
cleaf2 lc2 0 20f
cleaf3 lc3 0 20f
cleaf4 lc4 0 20f
cleaf5 lc5 0 20f
cleaf6 lc6 0 20f
cleaf7 lc7 0 20f
cleaf8 lc8 0 20f
cleaf9 lc9 0 20f
cleaf10 lc10 0 20f
cleaf11 lc11 0 20f
cleaf12 lc12 0 20f
cleaf13 lc13 0 20f
cleaf14 lc14 0 20f
cleaf15 lc15 0 20f
cleafb1 lb1 0 20f
cleafb2 lb2 0 20f
cleafb3 lb3 0 20f
cleafb4 lb4 0 20f
cleafb5 lb5 0 20f
cleafb6 lb6 0 20f
cleafb7 lb7 0 20f
cleafb8 lb8 0 20f
cleafb9 lb9 0 20f
cleafb10 lb10 0 20f
cleafb11 lb11 0 20f
cleafb12 lb12 0 20f
cleafb13 lb13 0 20f
cleafb14 lb14 0 20f
cleafb15 lb15 0 20f

* input, +-5 mV about 0.75 V through 50 ohm a side
* The sign flips at every falling edge of clk, so every slice output toggles both ways.
.param ramp=100p
.param vhi={vref_mid+overdrive/2} vlo={vref_mid-overdrive/2}
vvip vip_src 0 pulse({vhi} {vlo} {tfirst+tclk/2-ramp/2} {ramp} {ramp} {tclk-ramp} {2*tclk})
rvip vip_src vip 50
vvin vin_src 0 pulse({vlo} {vhi} {tfirst+tclk/2-ramp/2} {ramp} {ramp} {tclk-ramp} {2*tclk})
rvin vin_src vin 50

* decision lines, 25 fF each and a counter input inverter
cline0 d0 0 25f
cline1 d1 0 25f
cline2 d2 0 25f
cline3 d3 0 25f
xmn0 cin0 d0 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp0 cin0 d0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn1 cin1 d1 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp1 cin1 d1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn2 cin2 d2 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp2 cin2 d2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn3 cin3 d3 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp3 cin3 d3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
ccin0 cin0 0 2f
ccin1 cin1 0 2f
ccin2 cin2 0 2f
ccin3 cin3 0 2f

* KLU solves the same equations as the default sparse solver in less time here:
* at tt the run took 81 against 94 CPU seconds, with the same printed figures.
.option klu
.control
save v(xtile.clk) v(d0) v(d1) v(d2) v(d3) v(vip) v(vin)

* run six cycles
tran 5p 35n
rusage time

* delay from the leaf clock edge to each output crossing
* A stuck output crosses a cycle late or never, so it gives a long delay or a failed measure.
let worst = 0
let failed = 0
foreach k 3 4 5 6
  let tclock = -1
  meas tran tclock when v(xtile.clk)=$&vhalf rise=$k
  foreach s 0 1 2 3
    let tout = -1
    meas tran tout when v(d$s)=$&vhalf cross=1 td=$&tclock
    let delay = tout - tclock
    if tclock < 0
      let failed = 1
    end
    if delay <= 0
      let failed = 1
    end
    if delay > tperiod
      let failed = 1
    end
    if delay > worst
      let worst = delay
    end
    echo slice $s cycle $k delay $&delay
  end
end

* print the worst, or no figure if any measure failed
if failed > 0
  echo error: an output did not toggle within its cycle
else
  let clk_to_q_ns = worst*1e9
  print clk_to_q_ns
end
.endc

.end
