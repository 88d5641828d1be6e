Nikspread preamplifier gain, bandwidth and common mode

.include bench/nik_supplies.spice

* KLU gives wrong small-signal results on this kit, so the sparse solver is used
.options sparse

* slice, comparator held in reset as its load
xpre vip vin vrp vrn outp outn ntail vdd 0 nik_preamp
xcmp outp outn clk clkb d vdd 0 nik_comparator

* wiring of slice 0 from the tile's extraction, as bench loads
.include bench/nik_slice_loads.spice

* bias, with the tail line joined to the replica's drain
xbias ibias vcm ntail 0 nik_bias
rline ibias ntail 200

* ladder at code 0, with series sources to drive the reference pair
xladder vrefh vrefl split3 split2 split1 split0 vrp_tree vrn_tree vcm vdd 0 nik_ladder
vsplit s0 0 0
rsplit3 s0 split3 1k
rsplit2 s0 split2 1k
rsplit1 s0 split1 1k
rsplit0 s0 split0 1k
vacrp vrp_tree vrp dc 0 ac 0
vacrn vrn_tree vrn dc 0 ac 0 180

* leaf clock driver, clock held low or high
.csparam vclkhigh={vdd}
vclk clki 0 dc 0
xdrv clki clk clkb vdd 0 nik_clkdrv
cclk clk 0 15f
cclkb clkb 0 15f

* input about the ladder midpoint, 50 ohm a side
vvip vip_src 0 dc {vref_mid} ac 0.5
rvip vip_src vip 50
vvin vin_src 0 dc {vref_mid} ac 0.5 180
rvin vin_src vin 50

* decision line and counter input
cline d 0 25f
xmn cin d 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp cin d vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
ccin cin 0 2f

.control
* step the common mode of all four gates and the ladder midpoint
* The bandwidth is taken with the comparator in reset and in evaluation, and the lower is used.
* Results go to shell variables, because each analysis makes a new plot.
* A value whose measure fails is left unset, so that the report below gives no figure.
foreach cm 690 750 810
  alterparam vref_mid = {$cm}m
  reset
  op
  let iin = -1
  let iref = -1
  let iin = 1e6*@n.xpre.xm5.nsg13_lv_nmos[ids]
  let iref = 1e6*@n.xpre.xm6.nsg13_lv_nmos[ids]
  let vsi = v(xpre.si)
  set iin_{$cm} = "$&iin"
  set iref_{$cm} = "$&iref"
  set vsi_{$cm} = "$&vsi"
  if iin <= 0
    unset iin_{$cm}
  end
  if iref <= 0
    unset iref_{$cm}
  end

  alter @vvip[acmag] = 0.5
  alter @vvin[acmag] = 0.5
  alter @vacrp[acmag] = 0
  alter @vacrn[acmag] = 0
  ac dec 40 1k 10g
  let g0 = -1
  let f3 = -1
  let gain = abs(v(outp) - v(outn))
  meas ac g0 find gain at=1k
  let glimit = g0/sqrt(2)
  meas ac f3 when gain=glimit fall=1
  set gin_{$cm} = "$&g0"
  set bwr_{$cm} = "$&f3"
  if g0 <= 0
    unset gin_{$cm}
  end
  if f3 <= 0
    unset bwr_{$cm}
  end

  alter vclk dc = $&vclkhigh
  ac dec 40 1k 10g
  let g0 = -1
  let f3 = -1
  let gain = abs(v(outp) - v(outn))
  meas ac g0 find gain at=1k
  let glimit = g0/sqrt(2)
  meas ac f3 when gain=glimit fall=1
  set bwe_{$cm} = "$&f3"
  if f3 <= 0
    unset bwe_{$cm}
  end
  alter vclk dc = 0

  alter @vvip[acmag] = 0
  alter @vvin[acmag] = 0
  alter @vacrp[acmag] = 0.5
  alter @vacrn[acmag] = 0.5
  ac dec 5 1k 10k
  let g0 = -1
  let gain = abs(v(outp) - v(outn))
  meas ac g0 find gain at=1k
  set gref_{$cm} = "$&g0"
  if g0 <= 0
    unset gref_{$cm}
  end
end

* give no figure unless every value was read
let known = $?iin_690 + $?iin_750 + $?iin_810 + $?iref_690 + $?iref_750 + $?iref_810 + $?vsi_690
let known = known + $?vsi_750 + $?vsi_810 + $?gin_690 + $?gin_750 + $?gin_810 + $?gref_690 + $?gref_750
let known = known + $?gref_810 + $?bwr_690 + $?bwr_750 + $?bwr_810 + $?bwe_690 + $?bwe_750 + $?bwe_810
if known < 21
  echo error: a measure of the preamplifier failed, so no figure is given
else
  * report each common mode
  echo common mode 0.69 V: pair currents $iin_690 and $iref_690 uA, source $vsi_690 V, gains $gin_690 and $gref_690, bandwidth $bwr_690 Hz in reset and $bwe_690 Hz in evaluation
  echo common mode 0.75 V: pair currents $iin_750 and $iref_750 uA, source $vsi_750 V, gains $gin_750 and $gref_750, bandwidth $bwr_750 Hz in reset and $bwe_750 Hz in evaluation
  echo common mode 0.81 V: pair currents $iin_810 and $iref_810 uA, source $vsi_810 V, gains $gin_810 and $gref_810, bandwidth $bwr_810 Hz in reset and $bwe_810 Hz in evaluation

  * figures at 0.75 V, lowest bandwidth over the common mode
  let preamp_gain = $gin_750
  let gain_ratio = $gref_750/$gin_750
  let bw = vector(6)
  let bw[0] = $bwr_690
  let bw[1] = $bwr_750
  let bw[2] = $bwr_810
  let bw[3] = $bwe_690
  let bw[4] = $bwe_750
  let bw[5] = $bwe_810
  let bandwidth_mhz = 1e-6*minimum(bw)

  * largest relative shift over the common mode, in percent
  let current = vector(4)
  let current[0] = $iin_690/$iin_750
  let current[1] = $iin_810/$iin_750
  let current[2] = $iref_690/$iref_750
  let current[3] = $iref_810/$iref_750
  let current_shift_pct = 100*maximum(abs(current - 1))
  let gain = vector(4)
  let gain[0] = $gin_690/$gin_750
  let gain[1] = $gin_810/$gin_750
  let gain[2] = $gref_690/$gref_750
  let gain[3] = $gref_810/$gref_750
  let gain_shift_pct = 100*maximum(abs(gain - 1))
  let ratio = vector(2)
  let ratio[0] = ($gref_690/$gin_690)/gain_ratio
  let ratio[1] = ($gref_810/$gin_810)/gain_ratio
  let ratio_shift_pct = 100*maximum(abs(ratio - 1))
  print preamp_gain gain_ratio bandwidth_mhz
  print current_shift_pct gain_shift_pct ratio_shift_pct
end
.endc

.end
