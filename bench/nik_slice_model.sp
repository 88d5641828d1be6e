Nikspread slice gain ratio and noise for the model

.include bench/nik_supplies.spice

* KLU gives wrong small-signal results on this kit, so the sparse solver is used
.options sparse

* split of the nominal code, 40 mV between the reference gates
.param split_volts=40m
.csparam split_volts={split_volts}
.csparam sweep_low={vref_mid-0.15}
.csparam sweep_high={vref_mid+0.15}
.csparam gain_low={vref_mid-2m}
.csparam gain_high={vref_mid+2m}

* slice, comparator held in reset as its load
xpre vip vin vrp vrn outp outn ntail vdd 0 nik_preamp
xcmp outp outn clk clkb d vdd 0 nik_comparator

* wiring of slice 0 from the tile's extraction, as bench loads
.include bench/nik_slice_loads.spice

* bias, with the tail line joined to the replica's drain
xbias ibias vcm ntail 0 nik_bias
rline ibias ntail 200

* ladder at code 0, with series sources that set the split
xladder vrefh vrefl split3 split2 split1 split0 vrp_tree vrn_tree vcm vdd 0 nik_ladder
vsplit s0 0 0
rsplit3 s0 split3 1k
rsplit2 s0 split2 1k
rsplit1 s0 split1 1k
rsplit0 s0 split0 1k
vsplitp vrp_tree vrp dc 0
vsplitn vrn_tree vrn dc 0

* leaf clock driver, clock held low
vclk clki 0 dc 0
xdrv clki clk clkb vdd 0 nik_clkdrv
cclk clk 0 15f
cclkb clkb 0 15f

* input straight from the sources
* Source resistors would add their own noise, which the common noise already counts.
vvip vip 0 dc {vref_mid} ac 1
vvin vin 0 dc {vref_mid}

* decision line
cline d 0 25f

.control
* sweep the input with and without the split
* The gain ratio is the input shift that balances the split, over the split. Each series
* source sits between its tree and its gate, so a negative value lifts the gate.
let vdiff = 0
dc vvip $&sweep_low $&sweep_high 0.2m
let vdiff = v(outp) - v(outn)
meas dc balance_zero when vdiff=0
meas dc out_low find vdiff at=$&gain_low
meas dc out_high find vdiff at=$&gain_high
let gain = (out_high - out_low) / 4m
set balance_zero = "$&balance_zero"
set gain = "$&gain"
let half = split_volts/2
let minus_half = -split_volts/2
alter vsplitp dc = $&minus_half
alter vsplitn dc = $&half
dc vvip $&sweep_low $&sweep_high 0.2m
let vdiff = v(outp) - v(outn)
meas dc balance_split when vdiff=0
set balance_split = "$&balance_split"
alter vsplitp dc = 0
alter vsplitn dc = 0

* integrate the slice's own noise at the output, 1 kHz to 1 GHz, and refer it to the input
* The output noise is divided by the low-frequency gain, because the input-referred density
* rises past the preamplifier's pole where the comparator never sees it. The comparator rests
* in reset, so this is the preamplifier's share. ngspice has no periodic noise analysis.
noise v(outp,outn) vvip dec 20 1k 1g
let noise_uv = 1e6*onoise_total/$gain
set noise_uv = "$&noise_uv"

let gain_ratio = ($balance_split - $balance_zero) / split_volts
let slice_noise_uv = $noise_uv
let preamp_gain = $gain
print gain_ratio preamp_gain slice_noise_uv
.endc

.end
