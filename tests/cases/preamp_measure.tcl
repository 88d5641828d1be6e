# Preamplifier gain, bandwidth and common-mode shifts, as bench/preamp.sp measures them

# take the whole control block, reading the pair currents from stand-in resistors
# The bench reads the drain currents of xm5 and xm6 inside the PSP devices of the kit, which
# no stand-in can provide. The case swaps in the currents of resistors rm5 and rm6.
proc preamp_control {} {
    set control [bench_measure preamp.sp param]
    foreach device {xm5 xm6} resistor {rm5 rm6} {
        set reference "@n.xpre.$device.nsg13_lv_nmos\[ids\]"
        if {[regexp -all "***=$reference" $control] != 1} {
            error "bench/preamp.sp does not read $reference once"
        }
        set control [string map [list $reference "@r.xpre.$resistor\[i\]"] $control]
    }
    return $control
}

# take the figures that the bench computes from its shell variables
proc preamp_figures_control {} {
    if {![regexp {\n(\* give no figure unless every value was read\n.*?\n\.endc)\n} [bench_deck preamp.sp] -> control]} {
        error "bench/preamp.sp has no report step"
    }
    return $control
}

# give a printed figure, or none
proc preamp_value {figures figure} {
    if {[dict exists $figures $figure]} { return [dict get $figures $figure] }
    return none
}

# run the whole control block on a stand-in preamplifier
# An expected list that begins with "refuses" names the figures that must not be printed.
proc preamp_circuit_case {name circuit expected} {
    puts "running $name"
    lassign [spice_run $name "$name\n$circuit\n[preamp_control]\n.end"] status output figures
    if {[lindex $expected 0] eq "refuses"} {
        record_refusal $name $status $figures [lrange $expected 1 end]
        return
    }
    record_figures $name $figures $expected
}

# run the figure step on shell variables and return the figures
proc preamp_figures {name variables} {
    set text "v1 a 0 1\nr1 a 0 1k\n.control\nop\n"
    dict for {variable value} $variables { append text "set $variable = $value\n" }
    lassign [spice_run $name "$name\n$text[preamp_figures_control]\n.end"] status output figures
    return $figures
}

# stand-in preamplifier
# Both halves are transconductors into 1/gload and cload, so the gain is gain_in from the
# input pair and gain_ref from the reference pair, and the pole sits at bw_reset. The clock
# joins 25 fF more on each output through a conductance of v(clk)/1.2 S, because a voltage
# switch stays open in an AC analysis. That moves the pole to 2/3 of bw_reset in evaluation.
set preamp_stand_in {
.param vdd=1.2 vref_mid=0.75
.param cpole=50f cload=50f cclock=25f
.func pick(low, middle, high) {vref_mid < 0.72 ? low : vref_mid < 0.78 ? middle : high}
.param bw_reset={pick(900meg, 1g, 950meg)}
.param gain_in={pick(4.8, 5.0, 5.1)} gain_ref={pick(4.9, 4.5, 4.6)}
.param current_in={pick(48u, 50u, 53u)} current_ref={pick(50.5u, 50u, 49u)}
.param gload={6.283185307179586*cpole*bw_reset}

vvip vip_src 0 dc {vref_mid} ac 0.5
rvip vip_src vip 50
vvin vin_src 0 dc {vref_mid} ac 0.5 180
rvin vin_src vin 50
vrefp vrp_tree 0 {vref_mid}
vrefn vrn_tree 0 {vref_mid}
vacrp vrp_tree vrp dc 0 ac 0
vacrn vrn_tree vrn dc 0 ac 0 180
vclk clki 0 dc 0
xpre vip vin vrp vrn outp outn clki stand_in_preamp

.subckt stand_in_preamp ip in rp rn op on clk
bsi si 0 v = v(ip) - 0.45
im5 0 t5 {current_in}
rm5 t5 0 1k
im6 0 t6 {current_ref}
rm6 t6 0 1k
gip 0 op ip in {gload*gain_in/2}
gin 0 on in ip {gload*gain_in/2}
grp 0 op rp rn {gload*gain_ref/2}
grn 0 on rn rp {gload*gain_ref/2}
rlp op 0 {1/gload}
rln on 0 {1/gload}
cp op 0 {cload}
cn on 0 {cload}
bsp op xp i = v(clk)*(v(op) - v(xp))/1.2
bsn on xn i = v(clk)*(v(on) - v(xn))/1.2
cxp xp 0 {cclock}
cxn xn 0 {cclock}
rxp xp 0 1t
rxn xn 0 1t
.ends
}

# figures of the stand-in
# At 0.75 V the gain is 5.0 and the reference gain 4.5, a ratio of 0.9. The lowest pole is
# 2/3 of 900 MHz, 600 MHz, at 0.69 V in evaluation. The largest current shift is 53/50, 6 %,
# the largest gain shift 4.9/4.5, 8.89 %, and the largest ratio shift (4.9/4.8)/0.9, 13.43 %.
preamp_circuit_case preamp_known $preamp_stand_in {
    preamp_gain {5.0 0.01} gain_ratio {0.9 0.002} bandwidth_mhz {600 3}
    current_shift_pct {6 0.05} gain_shift_pct {8.89 0.05} ratio_shift_pct {13.43 0.05}
}

# the same stand-in with the common modes reversed
# The lowest pole is now 2/3 of 880 MHz, 586.7 MHz, at 0.81 V, and each largest shift falls
# at the other end of the common mode.
preamp_circuit_case preamp_known_reversed [string map {
    "pick(900meg, 1g, 950meg)" "pick(1g, 950meg, 880meg)"
    "pick(4.8, 5.0, 5.1)" "pick(5.1, 5.0, 4.8)" "pick(4.9, 4.5, 4.6)" "pick(4.6, 4.5, 4.9)"
    "pick(48u, 50u, 53u)" "pick(53u, 50u, 48u)" "pick(50.5u, 50u, 49u)" "pick(49u, 50u, 50.5u)"
} $preamp_stand_in] {
    preamp_gain {5.0 0.01} gain_ratio {0.9 0.002} bandwidth_mhz {586.7 3}
    current_shift_pct {6 0.05} gain_shift_pct {8.89 0.05} ratio_shift_pct {13.43 0.05}
}

# figures on a base of shell variables
set preamp_base [dict create \
    iin_690 50 iin_750 50 iin_810 50 iref_690 40 iref_750 40 iref_810 40 \
    vsi_690 0.24 vsi_750 0.3 vsi_810 0.36 \
    gin_690 5 gin_750 5 gin_810 5 gref_690 4.5 gref_750 4.5 gref_810 4.5 \
    bwr_690 9e8 bwr_750 9e8 bwr_810 9e8 bwe_690 9e8 bwe_750 9e8 bwe_810 9e8]

# lowest bandwidth in each of the six runs
# Five runs give 700 to 1000 MHz and one gives 500 MHz, which must be the figure.
puts "running preamp_lowest_bandwidth"
set runs {bwr_690 bwr_750 bwr_810 bwe_690 bwe_750 bwe_810}
set problems {}
foreach low $runs {
    set variables $preamp_base
    foreach run $runs value {9e8 1e9 9.5e8 7e8 8e8 7.5e8} { dict set variables $run $value }
    dict set variables $low 5e8
    set bandwidth [preamp_value [preamp_figures preamp_lowest_$low $variables] bandwidth_mhz]
    if {![string is double -strict $bandwidth] || abs($bandwidth - 500) > 0.01} {
        lappend problems "$low lowest gave $bandwidth"
    }
}
record preamp_lowest_bandwidth [expr {[llength $problems] == 0}] [join $problems {; }]

# largest shift in each place and either direction
# Every other value is 1 % off its 0.75 V value and one is 7 % above or below it, so the
# figure must be 7 %.
proc preamp_shift_order {name figure places} {
    global preamp_base
    puts "running $name"
    set problems {}
    foreach place $places {
        foreach sign {1 -1} {
            set variables $preamp_base
            foreach other $places {
                dict set variables $other [expr {1.01*[dict get $preamp_base $other]}]
            }
            dict set variables $place [expr {(1 + $sign*0.07)*[dict get $preamp_base $place]}]
            set shift [preamp_value [preamp_figures ${name}_${place}_$sign $variables] $figure]
            if {![string is double -strict $shift] || abs($shift - 7) > 0.001} {
                lappend problems "$place [expr {$sign > 0 ? "up" : "down"}] gave $shift"
            }
        }
    }
    record $name [expr {[llength $problems] == 0}] [join $problems {; }]
}
preamp_shift_order preamp_current_shift_order current_shift_pct {iin_690 iin_810 iref_690 iref_810}
preamp_shift_order preamp_gain_shift_order gain_shift_pct {gin_690 gin_810 gref_690 gref_810}
preamp_shift_order preamp_ratio_shift_order ratio_shift_pct {gref_690 gref_810}

# a gain that stays within 3 dB up to 10 GHz
# With 0.5 fF on each output the pole in reset lies near 100 GHz, beyond the sweep, so the
# reset runs find no -3 dB point and no bandwidth may be given.
preamp_circuit_case preamp_no_rolloff [string map {cload=50f cload=0.5f} $preamp_stand_in] {refuses bandwidth_mhz}

# no outn node
preamp_circuit_case preamp_no_output [string map {"outp outn clki" "outp outx clki"} $preamp_stand_in] {
    refuses preamp_gain gain_ratio bandwidth_mhz gain_shift_pct ratio_shift_pct
}

# a pair current that was never read at 0.81 V
# The shift over the common mode is unknown without it, so no current shift may be given.
puts "running preamp_missing_current"
set figures [preamp_figures preamp_missing_current [dict remove $preamp_base iin_810]]
record_refusal preamp_missing_current 0 $figures current_shift_pct
