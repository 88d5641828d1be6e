Nikspread input high-pass corner

.include bench/nik_supplies.spice

* block under test
* A configuration that supplies its own nik_input replaces this copy.
.include analog/nik_input.spice

* input network, 50 ohm source a side, driven differentially
xinput inp inn tp tn vcm 0 nik_input
vinp inp_src 0 dc 0 ac 0.5
rinp inp_src inp 50
vinn inn_src 0 dc 0 ac 0.5 180
rinn inn_src inn 50

* centre tap held by the ladder midpoint, about 510 ohm
vmid mid_src 0 {vref_mid}
rmid mid_src vcm 510

* input lines and the 16 tiles' inputs
cw_tp tp 0 20f
cw_tn tn 0 20f
cload_tp tp 0 70f
cload_tn tn 0 70f

.control
ac dec 100 100k 10g
let gain = mag(v(tp) - v(tn))
meas ac gain_max max gain
let target = gain_max/sqrt(2)
meas ac corner_hz when gain=target cross=1
let corner_mhz = corner_hz/1e6
let passband_gain = gain_max
print corner_mhz passband_gain
.endc

.end
