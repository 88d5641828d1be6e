Nikspread tail bias start-up, 128 slices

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

* 128 preamplifiers on the tail line, inputs at the midpoint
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
xp64 vcm vcm vrp vrn out64p out64n ntail vddp 0 nik_preamp
xp65 vcm vcm vrp vrn out65p out65n ntail vddp 0 nik_preamp
xp66 vcm vcm vrp vrn out66p out66n ntail vddp 0 nik_preamp
xp67 vcm vcm vrp vrn out67p out67n ntail vddp 0 nik_preamp
xp68 vcm vcm vrp vrn out68p out68n ntail vddp 0 nik_preamp
xp69 vcm vcm vrp vrn out69p out69n ntail vddp 0 nik_preamp
xp70 vcm vcm vrp vrn out70p out70n ntail vddp 0 nik_preamp
xp71 vcm vcm vrp vrn out71p out71n ntail vddp 0 nik_preamp
xp72 vcm vcm vrp vrn out72p out72n ntail vddp 0 nik_preamp
xp73 vcm vcm vrp vrn out73p out73n ntail vddp 0 nik_preamp
xp74 vcm vcm vrp vrn out74p out74n ntail vddp 0 nik_preamp
xp75 vcm vcm vrp vrn out75p out75n ntail vddp 0 nik_preamp
xp76 vcm vcm vrp vrn out76p out76n ntail vddp 0 nik_preamp
xp77 vcm vcm vrp vrn out77p out77n ntail vddp 0 nik_preamp
xp78 vcm vcm vrp vrn out78p out78n ntail vddp 0 nik_preamp
xp79 vcm vcm vrp vrn out79p out79n ntail vddp 0 nik_preamp
xp80 vcm vcm vrp vrn out80p out80n ntail vddp 0 nik_preamp
xp81 vcm vcm vrp vrn out81p out81n ntail vddp 0 nik_preamp
xp82 vcm vcm vrp vrn out82p out82n ntail vddp 0 nik_preamp
xp83 vcm vcm vrp vrn out83p out83n ntail vddp 0 nik_preamp
xp84 vcm vcm vrp vrn out84p out84n ntail vddp 0 nik_preamp
xp85 vcm vcm vrp vrn out85p out85n ntail vddp 0 nik_preamp
xp86 vcm vcm vrp vrn out86p out86n ntail vddp 0 nik_preamp
xp87 vcm vcm vrp vrn out87p out87n ntail vddp 0 nik_preamp
xp88 vcm vcm vrp vrn out88p out88n ntail vddp 0 nik_preamp
xp89 vcm vcm vrp vrn out89p out89n ntail vddp 0 nik_preamp
xp90 vcm vcm vrp vrn out90p out90n ntail vddp 0 nik_preamp
xp91 vcm vcm vrp vrn out91p out91n ntail vddp 0 nik_preamp
xp92 vcm vcm vrp vrn out92p out92n ntail vddp 0 nik_preamp
xp93 vcm vcm vrp vrn out93p out93n ntail vddp 0 nik_preamp
xp94 vcm vcm vrp vrn out94p out94n ntail vddp 0 nik_preamp
xp95 vcm vcm vrp vrn out95p out95n ntail vddp 0 nik_preamp
xp96 vcm vcm vrp vrn out96p out96n ntail vddp 0 nik_preamp
xp97 vcm vcm vrp vrn out97p out97n ntail vddp 0 nik_preamp
xp98 vcm vcm vrp vrn out98p out98n ntail vddp 0 nik_preamp
xp99 vcm vcm vrp vrn out99p out99n ntail vddp 0 nik_preamp
xp100 vcm vcm vrp vrn out100p out100n ntail vddp 0 nik_preamp
xp101 vcm vcm vrp vrn out101p out101n ntail vddp 0 nik_preamp
xp102 vcm vcm vrp vrn out102p out102n ntail vddp 0 nik_preamp
xp103 vcm vcm vrp vrn out103p out103n ntail vddp 0 nik_preamp
xp104 vcm vcm vrp vrn out104p out104n ntail vddp 0 nik_preamp
xp105 vcm vcm vrp vrn out105p out105n ntail vddp 0 nik_preamp
xp106 vcm vcm vrp vrn out106p out106n ntail vddp 0 nik_preamp
xp107 vcm vcm vrp vrn out107p out107n ntail vddp 0 nik_preamp
xp108 vcm vcm vrp vrn out108p out108n ntail vddp 0 nik_preamp
xp109 vcm vcm vrp vrn out109p out109n ntail vddp 0 nik_preamp
xp110 vcm vcm vrp vrn out110p out110n ntail vddp 0 nik_preamp
xp111 vcm vcm vrp vrn out111p out111n ntail vddp 0 nik_preamp
xp112 vcm vcm vrp vrn out112p out112n ntail vddp 0 nik_preamp
xp113 vcm vcm vrp vrn out113p out113n ntail vddp 0 nik_preamp
xp114 vcm vcm vrp vrn out114p out114n ntail vddp 0 nik_preamp
xp115 vcm vcm vrp vrn out115p out115n ntail vddp 0 nik_preamp
xp116 vcm vcm vrp vrn out116p out116n ntail vddp 0 nik_preamp
xp117 vcm vcm vrp vrn out117p out117n ntail vddp 0 nik_preamp
xp118 vcm vcm vrp vrn out118p out118n ntail vddp 0 nik_preamp
xp119 vcm vcm vrp vrn out119p out119n ntail vddp 0 nik_preamp
xp120 vcm vcm vrp vrn out120p out120n ntail vddp 0 nik_preamp
xp121 vcm vcm vrp vrn out121p out121n ntail vddp 0 nik_preamp
xp122 vcm vcm vrp vrn out122p out122n ntail vddp 0 nik_preamp
xp123 vcm vcm vrp vrn out123p out123n ntail vddp 0 nik_preamp
xp124 vcm vcm vrp vrn out124p out124n ntail vddp 0 nik_preamp
xp125 vcm vcm vrp vrn out125p out125n ntail vddp 0 nik_preamp
xp126 vcm vcm vrp vrn out126p out126n ntail vddp 0 nik_preamp
xp127 vcm vcm vrp vrn out127p out127n ntail vddp 0 nik_preamp

* KLU solves the same equations as the default sparse solver in less time here:
* at tt the run took 136 against 152 CPU seconds, with the same printed figures.
.option klu
.control
save i(vmeas_pre) v(ntail)

* steady tail current, mean of 256 tails
alterparam ibias_start = 112
reset
op
let steady_ua = 1e6*i(vmeas_pre)/256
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
  let tail_ua = 1e6*i(vmeas_pre)/256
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
