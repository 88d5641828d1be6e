* Nikspread slice preamplifier
* Output (outp - outn) follows (vip - vin) - (vrp - vrn).

.subckt nik_preamp vip vin vrp vrn outp outn ntail vdd vss

* input pair, 0.039 um2 each so the pair alone spreads the threshold by about 28 mV
xm1 outn vip si vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 outp vin si vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reference pair, same size as the input pair so the split scales one to one
xm3 outp vrp sr vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 outn vrn sr vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* tails
* Wide and long so that they stay saturated with under 0.15 V across them at ss and 0 C.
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
