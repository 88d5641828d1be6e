# Tail-bias start-up, as bench/bias_start.sp measures it

# take the bench's control block
proc bias_start_control {} {
    return [bench_measure bias_start.sp]
}

# run it on a stand-in tail and compare the figures
# The two runs print final_ua in turn, read as final_ua.1 for the bias ramp and final_ua.2 for
# the supply ramp. A case that expects a refusal gives each figure's limit, and passes when
# the figure is missing or beyond it.
proc bias_start_case {name circuit expected} {
    lassign [spice_run $name "$name\n.options method=gear reltol=1e-4\n$circuit\n[bias_start_control]\n.end"] status output
    set figures [dict create]
    set finals 0
    foreach line [split $output \n] {
        if {![regexp {^(\w+)\s+=\s+(\S+)} $line -> figure value]} { continue }
        if {$figure eq "final_ua"} { set figure final_ua.[incr finals] }
        dict set figures $figure $value
    }
    if {[lindex $expected 0] eq "refuses"} {
        set passing {}
        dict for {figure limit} [lrange $expected 1 end] {
            if {[dict exists $figures $figure] && [dict get $figures $figure] <= $limit} {
                lappend passing "$figure = [dict get $figures $figure]"
            }
        }
        record $name [expr {$status || [llength $passing] == 0}] "ngspice exited 0 and printed [join $passing {, }]"
        return
    }
    record_figures $name $figures $expected
}

# first-order tail with a known start-up
# The tail follows the bias ramp through a 200 ns lag and the supply through a 100 ns lag,
# and lands a set fraction away from its operating point of 112 uA after each ramp. After a
# 1 us ramp into a lag tau the tail stays within 1 % once
# (tau/1us) (1 - exp(-1us/tau)) exp(-t/tau) = 0.01, t after the ramp's end. That is 597.8 ns
# for 200 ns and 230.3 ns for 100 ns, to which the 1 us ramp adds.
set first_order {
.param vdd=1.2 ibias_ua=112 ibias_start=0 vdd_start={vdd} tramp=1u tstart=1u
.csparam tramped={tstart}

.param bias_shift=0.004 supply_shift=-0.002 supply_ring=0
.param landing={ibias_start < 1 ? 1 + bias_shift : (vdd_start < vdd/2 ? 1 + supply_shift : 1)}
.param ring={vdd_start < vdd/2 ? supply_ring : 0}

vsupply vdd_src 0 pwl(0 {vdd_start} {tstart} {vdd_start} {tstart+tramp} {vdd})
rsupply vdd_src vdd 0.2
vmeas_pre vdd vddp 0

vbias ibias 0 pwl(0 {ibias_start} {tstart} {ibias_start} {tstart+tramp} {ibias_ua})
rbias ibias ntail 1k
cbias ntail 0 200p
rlag vdd_src vdd_lag 1k
clag vdd_lag 0 100p

btail vddp 0 i = {128e-6*landing/vdd} * v(ntail) * v(vdd_lag) * (1 + {ring}*sin(2*pi*2e6*time))
}

# land 0.4 % high after the bias ramp and 0.2 % low after the supply ramp
bias_start_case bias_start_first_order $first_order {
    steady_ua {112 0.01} final_ua.1 {112.448 0.01} final_ua.2 {111.776 0.01}
    ibias_settle_ns {1597.8 5} supply_settle_ns {1230.3 5} start_error_pct {0.4 0.01}
}

# make the supply ramp the worse one
# It lands 3 % low and takes the slower lag, so both settling times trade places.
bias_start_case bias_start_supply_worse [string map {
    "bias_shift=0.004 supply_shift=-0.002" "bias_shift=0.01 supply_shift=-0.03"
    "ntail 0 200p" "ntail 0 100p" "vdd_lag 0 100p" "vdd_lag 0 200p"
} $first_order] {
    final_ua.1 {113.12 0.01} final_ua.2 {108.64 0.01}
    ibias_settle_ns {1230.3 5} supply_settle_ns {1597.8 5} start_error_pct {3 0.01}
}

# overshoot the supply
# With no lag the tail follows a supply that rises to 118/112 of its value at the ramp's end
# and falls back linearly in 0.5 us. The tail enters the band rising at 939.7 ns, leaves it
# at 958.6 ns and reenters it falling at 1406.7 ns.
bias_start_case bias_start_supply_overshoot [string map {
    "{tstart+tramp} {vdd})" "{tstart+tramp} {vdd + (vdd - vdd_start)*6/112} {tstart+1.5*tramp} {vdd})"
    "vdd_lag 1k" "vdd_lag 1"
} $first_order] {
    ibias_settle_ns {1597.8 5} supply_settle_ns {1406.7 5}
}

# ring through to the end after the supply ramp
bias_start_case bias_start_supply_ringing [string map {"supply_ring=0" "supply_ring=0.05"} $first_order] {
    refuses supply_settle_ns 2000
}

# leave the tail off after the supply ramp
# The loop rests in its zero-current state with 0.1 uA of leakage per tail, so the current
# never comes near its operating point.
bias_start_case bias_start_stuck_off [string map {
    "btail vddp 0 i = {128e-6*landing/vdd}" "bleak vddp 0 i = {vdd_start < vdd/2 ? 12.8e-6 : 0}\nbtail vddp 0 i = {vdd_start < vdd/2 ? 0 : 128e-6*landing/vdd}"
} $first_order] {
    refuses supply_settle_ns 2000 start_error_pct 1
}

# leave out the supply meter
bias_start_case bias_start_no_meter [string map {"vmeas_pre vdd vddp 0" "rmeas vdd vddp 1m"} $first_order] {
    refuses ibias_settle_ns 2000 supply_settle_ns 2000 start_error_pct 1
}
