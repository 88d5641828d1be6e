Nikspread reference settling after a code change

.include bench/nik_supplies.spice

* ladder, input network and the 64-slice core's wiring figures
* The models configuration supplies its own cells in place of these copies.
.include analog/nik_ladder.spice
.include analog/nik_input.spice
.include analog/nik_core_loads.spice

* tiles on VRP and VRN, 16 for nikspread and 32 for nikspread128
.param tiles=32
.csparam tile_count={tiles}

* code step at 0.5 us, to the complementary code
* Every step from code k to 15 - k reverses the tree, so 0, 15, 7 and 8 give the largest step
* and the steps that toggle every split bit.
.param code_from=0 code_to={15 - code_from} tstep=0.5u
.csparam tchange={tstep}
.param from3={code_from >= 8 ? 1 : 0}
.param from2={code_from - 8*from3 >= 4 ? 1 : 0}
.param from1={code_from - 8*from3 - 4*from2 >= 2 ? 1 : 0}
.param from0={code_from - 8*from3 - 4*from2 - 2*from1}
.param to3={code_to >= 8 ? 1 : 0}
.param to2={code_to - 8*to3 >= 4 ? 1 : 0}
.param to1={code_to - 8*to3 - 4*to2 >= 2 ? 1 : 0}
.param to0={code_to - 8*to3 - 4*to2 - 2*to1}

* split bits through 1 kohm, 100 ps edges
vsplit3 s3 0 pwl(0 {from3*vdd} {tstep} {from3*vdd} {tstep+100p} {to3*vdd})
rsplit3 s3 split3 1k
vsplit2 s2 0 pwl(0 {from2*vdd} {tstep} {from2*vdd} {tstep+100p} {to2*vdd})
rsplit2 s2 split2 1k
vsplit1 s1 0 pwl(0 {from1*vdd} {tstep} {from1*vdd} {tstep+100p} {to1*vdd})
rsplit1 s1 split1 1k
vsplit0 s0 0 pwl(0 {from0*vdd} {tstep} {from0*vdd} {tstep+100p} {to0*vdd})
rsplit0 s0 split0 1k

* ladder, with the input network on its midpoint and a 50 ohm source on each input
xladder vrefh vrefl split3 split2 split1 split0 vrp vrn vcm vdd 0 nik_ladder
xinput inp inn tp tn vcm 0 nik_input
rinp inp 0 50
rinn inn 0 50

* one tile's load on the references
* The MIM decoupling as drawn, and the tile's own wiring from its extraction: 63.3 fF on each
* line, 22.8 fF of it to the other line. The four reference gates on each line add 3.7 fF
* (0.93 fF each at tt). These are estimates beside the drawn MIM.
.subckt tile_references vrp vrn vss
xcr1 vrp vss cap_cmim w=19.2u l=19.2u
xcr2 vrn vss cap_cmim w=19.2u l=19.2u
cw_vrp vrp vss 44.2f
cw_vrn vrn vss 44.2f
cc_vrn_vrp vrn vrp 22.8f
.ends tile_references

* one row of tiles with the 64-slice core's wiring of the lines
* Couplings to lines that stay quiet here go to ground, and the one between VRP and VRN stays.
.subckt row_references vrp vrn vss
xt0 vrp vrn vss tile_references
xt1 vrp vrn vss tile_references
xt2 vrp vrn vss tile_references
xt3 vrp vrn vss tile_references
xt4 vrp vrn vss tile_references
xt5 vrp vrn vss tile_references
xt6 vrp vrn vss tile_references
xt7 vrp vrn vss tile_references
xt8 vrp vrn vss tile_references
xt9 vrp vrn vss tile_references
xt10 vrp vrn vss tile_references
xt11 vrp vrn vss tile_references
xt12 vrp vrn vss tile_references
xt13 vrp vrn vss tile_references
xt14 vrp vrn vss tile_references
xt15 vrp vrn vss tile_references
cw_vrp vrp vss 66.94f
cw_vrn vrn vss 71.08f
cc_vrn_vrp vrn vrp 72.43f
.ends row_references

* both rows on one pair of lines, the second cut off for 16 tiles
.param r_second={tiles > 16 ? 1m : 1e12}
rvrp vrp vrp_tiles {r_vrp}
rvrn vrn vrn_tiles {r_vrn}
xrow0 vrp_tiles vrn_tiles 0 row_references
rvrp_second vrp_tiles vrp_second {r_second}
rvrn_second vrn_tiles vrn_second {r_second}
xrow1 vrp_second vrn_second 0 row_references

* KLU solves the same equations as the default sparse solver in less time here:
* at tt the two runs took 178 against 223 CPU seconds, and settle_ns moved by 0.02 ns.
.option klu
.control
save v(vrp_tiles) v(vrn_tiles)
if tile_count ne 16
  if tile_count ne 32
    echo error: the deck draws 16 or 32 tiles and not $&tile_count
    quit 1
  end
end

* Settling is the last time either line is 0.5 mV away from its final value, from the code
* change. The final value is the line's at the end, and a line that still drifts by 50 uV over
* the last microsecond has not settled within the run.
let failed = 0
let worst = 0
foreach code 0 15 7 8
  alterparam code_from = $code
  reset
  tran 1n 8.5u
  foreach line vrp vrn
    let final = -1
    let before = -1
    let start = -1
    let last = -1
    meas tran final find v({$line}_tiles) at=8.5u
    meas tran before find v({$line}_tiles) at=7.5u
    meas tran start find v({$line}_tiles) at=$&tchange
    let error = abs(v({$line}_tiles) - final)
    meas tran last when error=0.5m cross=last
    let settle = last - tchange
    let step_mv = 1e3*(final - start)
    let settle_step_ns = 1e9*settle
    echo from code $code with $&tile_count tiles $line moves $&step_mv mV and settles in $&settle_step_ns ns
    if abs(final - before) > 50u
      let failed = 1
    end
    if abs(final - start) < 0.5m
      let failed = 1
    end
    if settle <= 0
      let failed = 1
    end
    if settle > worst
      let worst = settle
    end
  end
end

* print the worst, or no figure if a line missed its step or never settled
if failed > 0
  echo error: a reference line did not step or did not settle within the run
else
  let settle_ns = worst*1e9
  print settle_ns
end
.endc

.end
