* Nikspread slice preamplifier
* Output (outp - outn) follows (vip - vin) - (vrp - vrn).

.subckt nik_preamp vip vin vrp vrn outp outn ntail vdd vss

* input pair, 0.078 um2 each so the pair alone spreads the threshold by about 20 mV
* Twice the first cut's width: at 7 uA the narrower pair needed 0.66 V of gate-source drive at
* ss, 1.08 V and 0 C, which left its common source at 26 mV with the gates at 0.69 V, and the
* triode tails of one slice then split by up to 18 %. The wider pair keeps it above 70 mV.
xm1 outn vip si vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm2 outp vin si vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reference pair, same size as the input pair so the split scales one to one
xm3 outp vrp sr vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm4 outn vrn sr vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* tails, on the replica's line
* At ss and 0 C they work in triode, with 70 to 190 mV across them over 0.75 V +- 60 mV of
* common mode. The replica in nik_bias sets their gate so that each carries the bias share at
* the common mode of the ladder midpoint.
xm5 si ntail vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm6 sr ntail vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* loads, about 52 kohm each
* A gain near 2 keeps the comparator's own offset to about 15 mV at the preamplifier input.
* The drawn tile puts about 6 fF of wiring on each output, so the loads are half of the first
* cut's and the tail current 2.3 times, which keeps the gain and the 300 MHz bandwidth.
* A further tenth off the loads lifts the output to 0.57 V at ss, 1.08 V and 0 C, which the
* comparator's first stage needs to release its latch within the half cycle there.
xr1 vdd outp vss rhigh w=0.5u l=16.6u
xr2 vdd outn vss rhigh w=0.5u l=16.6u

.ends nik_preamp
