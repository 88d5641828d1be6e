* Nikspread bench supplies and references

* bias current and reference levels set once for every bench
.param ibias_ua=112 vref_mid=0.75 vref_span=0.075

* analog and counter supplies, 0.2 ohm source
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd_pin 0.2
vmeas_vdd vdd_pin vdd 0
vsupplyd vddd_src 0 {vddd}
rsupplyd vddd_src vddd 0.2

* ladder ends, 10 ohm source
vrefh_src vrefh_s 0 {vref_mid + vref_span/2}
rrefh vrefh_s vrefh_pin 10
vmeas_refh vrefh_pin vrefh 0
vrefl_src vrefl_s 0 {vref_mid - vref_span/2}
rrefl vrefl_s vrefl_pin 10
vmeas_refl vrefl_pin vrefl 0

* bias current, 10 Mohm output resistance
ibias_src 0 ibias_pin {ibias_ua*1u}
rbias_src ibias_pin 0 10meg
vmeas_bias ibias_pin ibias 0
