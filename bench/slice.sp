Nikspread slice threshold and tail headroom

.include bench/nik_supplies.spice

* sample at 1 ns, read 2.4 ns later, before the clock falls
* Read the first decision after the operating point. A two-cycle version of this deck, which
* read the second decision at the same input, put the nominal tt threshold 2.5 mV higher
* (+1.3 against -1.2 mV), so the previous decision moves the next threshold by that much.
* The tile's clock-to-output time is at most 1.18 ns at the four corners, so the decision is
* in the SR latch by the read, as in the threshold deck. The transient ends 50 ps after it:
* the 20 ps step is also the largest, so the 2.5 ns that followed until the next edge cost
* about two fifths of each transient and changed no threshold of eight samples at tt and ss_cold.
.param tclk=5n tfirst=1n vdiff=0
.csparam tstop={tfirst+tclk/2-50p}
.csparam tread={tfirst+tclk/2-100p}
.csparam tquiet={tfirst-0.1n}
.csparam vhalf={vdd/2}
.csparam vmid={vref_mid}

* slice
xpre vip vin vrp vrn outp outn ntail vdd 0 nik_preamp
xcmp outp outn clk clkb d vdd 0 nik_comparator

* wiring of slice 0 from the tile's extraction, as bench loads
.include bench/nik_slice_loads.spice

* bias, with the tail line joined to the replica's drain
xbias ibias vcm ntail 0 nik_bias
rline ibias ntail 200

* ladder at code 0, as its output resistance and decoupling
* At code 0 both trees select the midpoint tap, so VRP = VRN with no current in a switch; the
* ladder's operating point at tt gives 510 ohm at the midpoint and 11.9 kohm more through either
* tree. With 4 pF the lines' time constant is 48 ns, so over this one edge the decoupling alone
* takes the comparator's kickback. The 166 devices of the trees and code buffers cost two
* thirds of every run: without them eight samples at tt gave the same decisions at every step,
* so the same thresholds, in 3.9 to 5.3 s against 12.0 to 18.0 s.
vref_mid_src vcm_src 0 {vref_mid}
rref_mid vcm_src vcm 510
rref_p vcm vrp 11.9k
rref_n vcm vrn 11.9k
cref_p vrp 0 4p
cref_n vrn 0 4p

* leaf clock driver, 50 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} {tfirst-25p} 50p 50p {tclk/2-50p} {tclk})
rclk clk_src clki 50
xdrv clki clk clkb vdd 0 nik_clkdrv

* clock inputs of three more comparators
cclk clk 0 15f
cclkb clkb 0 15f

* input about the ladder midpoint, 50 ohm a side
vvip vip_src 0 {vref_mid+vdiff/2}
rvip vip_src vip 50
vvin vin_src 0 {vref_mid-vdiff/2}
rvin vin_src vin 50

* decision line and counter input
cline d 0 25f
xmn cin d 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp cin d vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
ccin cin 0 2f

* go straight to gmin stepping
* The direct solution of every operating point fails on the SR latch, and dynamic gmin stepping
* then solves it. Skipping the failed attempt gave the same ten decisions and the same printed
* figures to the last digit at tt, sample 1, in a fifth less time (15.8 against 19.6 s).
.option noopiter

.control
save v(d) v(outp) v(outn)

* start the search at +-200 mV
* Keep the search state in shell variables, because vectors stay behind in each transient's plot.
* A slice that never decides one way leaves an end of the interval at +-200 mV and gives no figure.
set lo = -0.2
set hi = 0.2
set bad = 0

* bisect 9 times, to 0.8 mV
* The first point (0 V) is repeated at the end. Both come after a reset, which re-reads the
* deck, and the repeated point's preamplifier output before the first clock edge must come
* back within 1 uV, which shows that the mismatch draw held. The steps between alter the input
* sources and solve a new operating point without re-reading the deck, which saves about a
* sixth of the run.
set first = 1
repeat 9
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  if $first = 1
    alterparam vdiff = $mid
    reset
  else
    let vplus = vmid + mid/2
    let vminus = vmid - mid/2
    alter vvip dc = $&vplus
    alter vvin dc = $&vminus
  end
  tran 20p $&tstop
  meas tran dmid find v(d) at=$&tread
  if $first = 1
    meas tran pre0p find v(outp) at=$&tquiet
    meas tran pre0n find v(outn) at=$&tquiet
    let pre0 = pre0p - pre0n
    set pre_first = "$&pre0"
    set d_first = "$&dmid"
    set first = 0
  end
  if dmid > vhalf
    set hi = $mid
  else
    set lo = $mid
  end
end

alterparam vdiff = 0
reset
tran 20p $&tstop
meas tran dlast find v(d) at=$&tread
meas tran prelastp find v(outp) at=$&tquiet
meas tran prelastn find v(outn) at=$&tquiet
let repeat_shift_uv = 1e6*abs(prelastp - prelastn - $pre_first)
print repeat_shift_uv
if repeat_shift_uv > 1
  set bad = 1
end
let dfirst = $d_first
if (dlast > vhalf) ne (dfirst > vhalf)
  set bad = 1
end

if $lo = -0.2
  set bad = 1
end
if $hi = 0.2
  set bad = 1
end

* print the threshold, or no figure on a failed search
if $bad > 0
  echo error: the slice did not decide both ways within +-200 mV, or the repeated first point moved
else
  let offset_mv = 500*($lo + $hi)
  print offset_mv
end
rusage time
.endc

.end
