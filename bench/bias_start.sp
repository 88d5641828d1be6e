Nikspread tail bias start-up

* reference current and supply ramps, one of them at a time
.param ibias_ua=112 vref_mid=0.75 vref_span=0.075
.param ibias_start=0 vdd_start={vdd} tramp=1u tstart=1u
.csparam tramped={tstart}

* analog supply, 0.2 ohm source
vsupply vdd_src 0 pwl(0 {vdd_start} {tstart} {vdd_start} {tstart+tramp} {vdd})
rsupply vdd_src vdd 0.2
vmeas_pre vdd vddp 0

* ladder ends, 10 ohm source
vrefh_src vrefh_s 0 {vref_mid + vref_span/2}
rrefh vrefh_s vrefh 10
vrefl_src vrefl_s 0 {vref_mid - vref_span/2}
rrefl vrefl_s vrefl 10

* bias current from a PMOS mirror on the supply, as the die's bias generator gives it
iref ref 0 pwl(0 {ibias_start*1u} {tstart} {ibias_start*1u} {tstart+tramp} {ibias_ua*1u})
xmref ref ref vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmout ibias ref vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* bias and tail line
xbias ibias vcm ntail 0 nik_bias
rline ibias ntail 200

* ladder at code 0
xladder vrefh vrefl split3 split2 split1 split0 vrp vrn vcm vdd 0 nik_ladder
vsplit s0 0 0
rsplit3 s0 split3 1k
rsplit2 s0 split2 1k
rsplit1 s0 split1 1k
rsplit0 s0 split0 1k

* 64 preamplifiers on the tail line, inputs at the midpoint
xp0 vcm vcm vrp vrn out0p out0n ntail vddp 0 nik_preamp
xp1 vcm vcm vrp vrn out1p out1n ntail vddp 0 nik_preamp
xp2 vcm vcm vrp vrn out2p out2n ntail vddp 0 nik_preamp
xp3 vcm vcm vrp vrn out3p out3n ntail vddp 0 nik_preamp
xp4 vcm vcm vrp vrn out4p out4n ntail vddp 0 nik_preamp
xp5 vcm vcm vrp vrn out5p out5n ntail vddp 0 nik_preamp
xp6 vcm vcm vrp vrn out6p out6n ntail vddp 0 nik_preamp
xp7 vcm vcm vrp vrn out7p out7n ntail vddp 0 nik_preamp
xp8 vcm vcm vrp vrn out8p out8n ntail vddp 0 nik_preamp
xp9 vcm vcm vrp vrn out9p out9n ntail vddp 0 nik_preamp
xp10 vcm vcm vrp vrn out10p out10n ntail vddp 0 nik_preamp
xp11 vcm vcm vrp vrn out11p out11n ntail vddp 0 nik_preamp
xp12 vcm vcm vrp vrn out12p out12n ntail vddp 0 nik_preamp
xp13 vcm vcm vrp vrn out13p out13n ntail vddp 0 nik_preamp
xp14 vcm vcm vrp vrn out14p out14n ntail vddp 0 nik_preamp
xp15 vcm vcm vrp vrn out15p out15n ntail vddp 0 nik_preamp
xp16 vcm vcm vrp vrn out16p out16n ntail vddp 0 nik_preamp
xp17 vcm vcm vrp vrn out17p out17n ntail vddp 0 nik_preamp
xp18 vcm vcm vrp vrn out18p out18n ntail vddp 0 nik_preamp
xp19 vcm vcm vrp vrn out19p out19n ntail vddp 0 nik_preamp
xp20 vcm vcm vrp vrn out20p out20n ntail vddp 0 nik_preamp
xp21 vcm vcm vrp vrn out21p out21n ntail vddp 0 nik_preamp
xp22 vcm vcm vrp vrn out22p out22n ntail vddp 0 nik_preamp
xp23 vcm vcm vrp vrn out23p out23n ntail vddp 0 nik_preamp
xp24 vcm vcm vrp vrn out24p out24n ntail vddp 0 nik_preamp
xp25 vcm vcm vrp vrn out25p out25n ntail vddp 0 nik_preamp
xp26 vcm vcm vrp vrn out26p out26n ntail vddp 0 nik_preamp
xp27 vcm vcm vrp vrn out27p out27n ntail vddp 0 nik_preamp
xp28 vcm vcm vrp vrn out28p out28n ntail vddp 0 nik_preamp
xp29 vcm vcm vrp vrn out29p out29n ntail vddp 0 nik_preamp
xp30 vcm vcm vrp vrn out30p out30n ntail vddp 0 nik_preamp
xp31 vcm vcm vrp vrn out31p out31n ntail vddp 0 nik_preamp
xp32 vcm vcm vrp vrn out32p out32n ntail vddp 0 nik_preamp
xp33 vcm vcm vrp vrn out33p out33n ntail vddp 0 nik_preamp
xp34 vcm vcm vrp vrn out34p out34n ntail vddp 0 nik_preamp
xp35 vcm vcm vrp vrn out35p out35n ntail vddp 0 nik_preamp
xp36 vcm vcm vrp vrn out36p out36n ntail vddp 0 nik_preamp
xp37 vcm vcm vrp vrn out37p out37n ntail vddp 0 nik_preamp
xp38 vcm vcm vrp vrn out38p out38n ntail vddp 0 nik_preamp
xp39 vcm vcm vrp vrn out39p out39n ntail vddp 0 nik_preamp
xp40 vcm vcm vrp vrn out40p out40n ntail vddp 0 nik_preamp
xp41 vcm vcm vrp vrn out41p out41n ntail vddp 0 nik_preamp
xp42 vcm vcm vrp vrn out42p out42n ntail vddp 0 nik_preamp
xp43 vcm vcm vrp vrn out43p out43n ntail vddp 0 nik_preamp
xp44 vcm vcm vrp vrn out44p out44n ntail vddp 0 nik_preamp
xp45 vcm vcm vrp vrn out45p out45n ntail vddp 0 nik_preamp
xp46 vcm vcm vrp vrn out46p out46n ntail vddp 0 nik_preamp
xp47 vcm vcm vrp vrn out47p out47n ntail vddp 0 nik_preamp
xp48 vcm vcm vrp vrn out48p out48n ntail vddp 0 nik_preamp
xp49 vcm vcm vrp vrn out49p out49n ntail vddp 0 nik_preamp
xp50 vcm vcm vrp vrn out50p out50n ntail vddp 0 nik_preamp
xp51 vcm vcm vrp vrn out51p out51n ntail vddp 0 nik_preamp
xp52 vcm vcm vrp vrn out52p out52n ntail vddp 0 nik_preamp
xp53 vcm vcm vrp vrn out53p out53n ntail vddp 0 nik_preamp
xp54 vcm vcm vrp vrn out54p out54n ntail vddp 0 nik_preamp
xp55 vcm vcm vrp vrn out55p out55n ntail vddp 0 nik_preamp
xp56 vcm vcm vrp vrn out56p out56n ntail vddp 0 nik_preamp
xp57 vcm vcm vrp vrn out57p out57n ntail vddp 0 nik_preamp
xp58 vcm vcm vrp vrn out58p out58n ntail vddp 0 nik_preamp
xp59 vcm vcm vrp vrn out59p out59n ntail vddp 0 nik_preamp
xp60 vcm vcm vrp vrn out60p out60n ntail vddp 0 nik_preamp
xp61 vcm vcm vrp vrn out61p out61n ntail vddp 0 nik_preamp
xp62 vcm vcm vrp vrn out62p out62n ntail vddp 0 nik_preamp
xp63 vcm vcm vrp vrn out63p out63n ntail vddp 0 nik_preamp

.control
save i(vmeas_pre) v(ntail)

* steady tail current, mean of 128 tails
alterparam ibias_start = 112
reset
op
let steady_ua = 1e6*i(vmeas_pre)/128
set steady = "$&steady_ua"
print steady_ua

* ramp the bias current, then the supply
* Settling is the last time the mean tail current is 1 % away from its final value, counted
* from the start of the ramp.
foreach run 1 2
  if $run = 1
    alterparam ibias_start = 0
  else
    alterparam ibias_start = 112
    alterparam vdd_start = 0
  end
  reset
  tran 2n 6u
  let tail_ua = 1e6*i(vmeas_pre)/128
  meas tran final_ua avg tail_ua from=5.5u to=6u
  let error = abs(tail_ua/final_ua - 1)
  meas tran last when error=0.01 cross=last
  let settle_ns = 1e9*(last - tramped)
  let start_error = 100*abs(final_ua/$steady - 1)
  set settle_{$run} = "$&settle_ns"
  set error_{$run} = "$&start_error"
end
let ibias_settle_ns = $settle_1
let supply_settle_ns = $settle_2
let start_error_pct = $error_1
if $error_2 > start_error_pct
  let start_error_pct = $error_2
end
print ibias_settle_ns supply_settle_ns start_error_pct
.endc

.end
