Nikspread tile kickback on the reference lines

.include bench/nik_supplies.spice

* blocks around the tile
* The models configuration supplies its own cells in place of these copies, so one deck
* serves both configurations.
.include analog/nik_ladder.spice
.include analog/nik_bias.spice
.include analog/nik_clock.spice
.include analog/nik_clkdrv.spice

* timing: clock starts at 10 ns, sampling instants of cycles 3 to 40 measured
.param tclk=5n tfirst=10n swing=100m
.csparam vhalf={vdd/2}
.csparam tsettled={tfirst-1n}
.csparam tread={0.9*tclk}

* tile under test
xtile vip vin vrp vrn ntail clkt d0 d1 d2 d3 vdd 0 nik_tile

* reference, split code 8
xladder vrefh vrefl split3 split2 split1 split0 vrp_tree vrn_tree vcm vdd 0 nik_ladder
vsplit_high s1 0 {vdd}
vsplit_low s0 0 0
rsplit3 s1 split3 1k
rsplit2 s0 split2 1k
rsplit1 s0 split1 1k
rsplit0 s0 split0 1k

* tap as one tile of sixteen sees it
* The tree's output resistance is about 11.4 kohm on vrp and 13.7 kohm on vrn at tt.
* Fifteen times that in rppd between the tree and the tile gives the tile 16 times the
* tree's impedance, and 0.25 pF of cap_cmim is its share of the 4 pF central decoupling.
* The tree output keeps its own 4 pF, which is stiff against one tile behind 170 kohm.
xrtap_p vrp_tree vrp 0 rppd w=0.5u l=337u
xrtap_n vrn_tree vrn 0 rppd w=0.5u l=403u
xctap_p vrp 0 cap_cmim w=12.9u l=12.9u
xctap_n vrn 0 cap_cmim w=12.9u l=12.9u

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

* input, +-100 mV about 0.75 V through 50 ohm a side
* The sign flips at every falling edge of clk, so every decision toggles each cycle.
.param ramp=100p
.param vhi={vref_mid+swing/2} vlo={vref_mid-swing/2}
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
* at tt the run took 202 against 231 CPU seconds, and kickback_mv moved by 0.6 nV.
.option klu
.control
save v(xtile.clk) v(vrp) v(vrn) v(d0) v(d1) v(d2) v(d3)

* run 40 cycles after the settled interval
tran 5p 212n 0 20p
rusage time

* settled levels, taken with the clock stopped before its first edge
meas tran vrp_settled find v(vrp) at=$&tsettled
meas tran vrn_settled find v(vrn) at=$&tsettled

* excursions in mV, formed on the vectors because meas results keep 7 digits
let dvrp = 1e3*(v(vrp) - vrp_settled)
let dvrn = 1e3*(v(vrn) - vrn_settled)

* excursion at each sampling instant, the leaf clock rising through vdd/2
* Kickback is the largest of |dVRP|, |dVRN| and |d(VRP - VRN)| over cycles 3 to 40.
let kick_vrp_mv = 0
let kick_vrn_mv = 0
let kick_diff_mv = 0
let failed = 0
let above = vector(4)
let k = 3
while k <= 40
  let tk = -1
  meas tran tk when v(xtile.clk)=$&vhalf rise=$&k
  if tk < 0
    let failed = 1
  end
  let vp = 1e9
  let vn = 1e9
  meas tran vp find dvrp at=$&tk
  meas tran vn find dvrn at=$&tk
  if abs(vp) > 1e6
    let failed = 1
  end
  if abs(vn) > 1e6
    let failed = 1
  end
  if abs(vp) > kick_vrp_mv
    let kick_vrp_mv = abs(vp)
  end
  if abs(vn) > kick_vrn_mv
    let kick_vrn_mv = abs(vn)
  end
  if abs(vp - vn) > kick_diff_mv
    let kick_diff_mv = abs(vp - vn)
  end

  * check that every output took this cycle's decision
  * The input flips every cycle, so before the next sampling instant each output must lie on
  * the other side of vdd/2 from where the previous decision left it.
  let tdecided = tk + tread
  foreach s 0 1 2 3
    let level = 1e9
    meas tran level find v(d$s) at=$&tdecided
    if level > 1e6
      let failed = 1
    end
    let side = level gt vhalf
    if k > 3
      if side = above[$s]
        let failed = 1
      end
    end
    let above[$s] = side
  end
  let k = k + 1
end

* peak excursion at any time over the same cycles, for reference
let tstart = 1e9
meas tran tstart when v(xtile.clk)=$&vhalf rise=3
let swing_vrp = abs(dvrp)
let swing_vrn = abs(dvrn)
meas tran peak_vrp_mv max swing_vrp from=$&tstart
meas tran peak_vrn_mv max swing_vrn from=$&tstart

* print the worst, or no figure if any measure failed
if failed > 0
  echo error: a sampling instant was not found, or an output missed a decision
else
  let kickback_mv = kick_vrp_mv
  if kick_vrn_mv > kickback_mv
    let kickback_mv = kick_vrn_mv
  end
  if kick_diff_mv > kickback_mv
    let kickback_mv = kick_diff_mv
  end
  print kick_vrp_mv kick_vrn_mv kick_diff_mv
  print kickback_mv
end
.endc

.end
