Nikspread common noise

.include bench/nik_supplies.spice

* KLU gives wrong .noise results, so the sparse solver is used
.options sparse

* input network, 50 ohm source a side
xinput inp inn tp tn vcm 0 nik_input
vinp inp_src 0 dc 0 ac 1
rinp inp_src inp 50
vinn inn_src 0 dc 0
rinn inn_src inn 50

* input lines across 16 tiles, wiring and 64 preamplifier gates
cline_p tp 0 70f
cline_n tn 0 70f

* reference, split code 8
xladder vrefh vrefl split3 split2 split1 split0 vrp vrn vcm vdd 0 nik_ladder
vsplit_high s1 0 {vdd}
vsplit_low s0 0 0
rsplit3 s1 split3 1k
rsplit2 s0 split2 1k
rsplit1 s0 split1 1k
rsplit0 s0 split0 1k

* decoupling of 16 tiles, each 0.55 pF of cap_cmim and 3 fF of wiring per line
* Capacitors stand in for the tiles because a clocked tile has no meaningful operating point.
xcp1 vrp 0 cap_cmim w=19.2u l=19.2u
xcp2 vrp 0 cap_cmim w=19.2u l=19.2u
xcp3 vrp 0 cap_cmim w=19.2u l=19.2u
xcp4 vrp 0 cap_cmim w=19.2u l=19.2u
xcp5 vrp 0 cap_cmim w=19.2u l=19.2u
xcp6 vrp 0 cap_cmim w=19.2u l=19.2u
xcp7 vrp 0 cap_cmim w=19.2u l=19.2u
xcp8 vrp 0 cap_cmim w=19.2u l=19.2u
xcp9 vrp 0 cap_cmim w=19.2u l=19.2u
xcp10 vrp 0 cap_cmim w=19.2u l=19.2u
xcp11 vrp 0 cap_cmim w=19.2u l=19.2u
xcp12 vrp 0 cap_cmim w=19.2u l=19.2u
xcp13 vrp 0 cap_cmim w=19.2u l=19.2u
xcp14 vrp 0 cap_cmim w=19.2u l=19.2u
xcp15 vrp 0 cap_cmim w=19.2u l=19.2u
xcp16 vrp 0 cap_cmim w=19.2u l=19.2u
xcn1 vrn 0 cap_cmim w=19.2u l=19.2u
xcn2 vrn 0 cap_cmim w=19.2u l=19.2u
xcn3 vrn 0 cap_cmim w=19.2u l=19.2u
xcn4 vrn 0 cap_cmim w=19.2u l=19.2u
xcn5 vrn 0 cap_cmim w=19.2u l=19.2u
xcn6 vrn 0 cap_cmim w=19.2u l=19.2u
xcn7 vrn 0 cap_cmim w=19.2u l=19.2u
xcn8 vrn 0 cap_cmim w=19.2u l=19.2u
xcn9 vrn 0 cap_cmim w=19.2u l=19.2u
xcn10 vrn 0 cap_cmim w=19.2u l=19.2u
xcn11 vrn 0 cap_cmim w=19.2u l=19.2u
xcn12 vrn 0 cap_cmim w=19.2u l=19.2u
xcn13 vrn 0 cap_cmim w=19.2u l=19.2u
xcn14 vrn 0 cap_cmim w=19.2u l=19.2u
xcn15 vrn 0 cap_cmim w=19.2u l=19.2u
xcn16 vrn 0 cap_cmim w=19.2u l=19.2u
cwire_p vrp 0 48f
cwire_n vrn 0 48f

* check copy of the input network with silent bench resistors
* Only its two rppd can make noise at tpc - tnc, so a silent kit resistor reads near zero.
xcheck inpc innc tpc tnc vcmc 0 nik_input
vinpc inpc_src 0 dc 0
rinpc inpc_src inpc 50 noisy=0
vinnc innc_src 0 dc 0
rinnc innc_src innc 50 noisy=0
vcmc vcmc_src 0 {vref_mid}
rcmc vcmc_src vcmc 10 noisy=0
cline_pc tpc 0 70f
cline_nc tnc 0 70f

.control
* run the termination, the kit resistors alone and each reference line
* Each run makes new plots, so results are carried in variables.
noise v(tp,tn) vinp dec 20 1k 1g
let total = 1e6*onoise_total
set termination = $&total
noise v(tpc,tnc) vinp dec 20 1k 1g
let total = 1e6*onoise_total
set rppd = $&total
noise v(vrp,vrn) vinp dec 20 1k 1g
let total = 1e6*onoise_total
set ladder = $&total
noise v(vrp) vinp dec 20 1k 1g
let total = 1e6*onoise_total
set vrp = $&total
noise v(vrn) vinp dec 20 1k 1g
let total = 1e6*onoise_total
set vrn = $&total
rusage time

* hand estimates over the band, 4kTRB at the run temperature
* Above the coupling corner each side is 50 ohm of rppd across the 50 ohm source, and the
* kit resistors alone give half of that differential noise through the same divider.
let termination_uv = $termination
let rppd_uv = $rppd
let ladder_uv = $ladder
let vrp_uv = $vrp
let vrn_uv = $vrn
let kelvin = @rinp[temp] + 273.15
let hand_termination_uv = 1e6*sqrt(4*1.380649e-23*kelvin*50*1e9)
let hand_rppd_uv = 1e6*sqrt(4*1.380649e-23*kelvin*25*1e9)
print termination_uv hand_termination_uv rppd_uv hand_rppd_uv
print vrp_uv vrn_uv ladder_uv

* combine as uncorrelated sources
let common_uv = sqrt(termination_uv^2 + ladder_uv^2)
print common_uv
.endc

.end
