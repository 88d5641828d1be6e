# Kickback on the reference taps as bench/tile_kick.sp measures it

# take the bench's thresholds and its control block
proc tile_kick_measure {} {
    return [bench_measure tile_kick.sp csparam]
}

# write one reference tap as a level with excursions in series
# every A     A from 200 ps before to 200 ps after each sampling instant
# ring A      A from 0.5 to 1.5 ns after each sampling instant
# cycle K A   A around the sampling instant of cycle K only
# start A     A around the sampling instants of cycles 1 and 2
# early A     A from time 0 to 2 ns, before the settled level is taken
proc tile_kick_tap {node level pieces} {
    set lines [list "v${node}_level ${node}_0 0 $level"]
    set index 0
    while {[llength $pieces] > 0} {
        set pieces [lassign $pieces kind]
        if {$kind eq "cycle"} {
            set pieces [lassign $pieces cycle amplitude]
        } else {
            set pieces [lassign $pieces amplitude]
        }
        switch $kind {
            every { set wave "pulse(0 $amplitude {tfirst-210p} 10p 10p 400p {tclk})" }
            ring { set wave "pulse(0 $amplitude {tfirst+490p} 10p 10p 1n {tclk})" }
            cycle { set wave "pulse(0 $amplitude {tfirst+[expr {$cycle - 1}]*tclk-210p} 10p 10p 400p 1)" }
            start { set wave "pulse(0 $amplitude {tfirst-210p} 10p 10p {tclk+400p} 1)" }
            early { set wave "pulse($amplitude 0 2n 10p 10p 1 2)" }
        }
        set next ${node}_[incr index]
        if {[llength $pieces] == 0} { set next $node }
        lappend lines "v${node}_$kind$index $next ${node}_[expr {$index - 1}] $wave"
    }
    return [join $lines \n]
}

# leaf clock inside the tile, two taps and four slice outputs
# The leaf clock crosses vdd/2 at 10 ns and every 5 ns after, so cycle 40 samples at 205 ns.
# Every output toggles 0.7 ns after each sampling instant unless it is stuck, skips every
# second cycle or misses the decision of one cycle.
proc tile_kick_circuit {vrp vrn args} {
    set options [dict merge {clock run stuck {} skip {} miss {} low 0} $args]
    set lines [list ".param vdd=1.2 tclk=5n tfirst=10n" ".subckt leaf_clock"]
    set clock "pulse(0 {vdd} {tfirst-25p} 50p 50p {tclk/2-50p} {tclk})"
    if {[dict get $options clock] eq "run"} {
        lappend lines "vleaf clk 0 $clock"
    } else {
        lappend lines "vleaf free 0 $clock" "bleaf clk 0 v = time < [dict get $options clock] ? v(free) : 0"
    }
    lappend lines ".ends" "xtile leaf_clock"
    if {$vrp ne "none"} { lappend lines [tile_kick_tap vrp 0.7875 $vrp] }
    if {$vrn ne "none"} { lappend lines [tile_kick_tap vrn 0.7125 $vrn] }
    foreach slice {0 1 2 3} {
        if {$slice in [dict get $options stuck]} {
            lappend lines "vd$slice d$slice 0 0"
        } elseif {$slice in [dict get $options skip]} {
            lappend lines "vd$slice d$slice 0 pulse([dict get $options low] {vdd} {tfirst+0.7n-25p} 50p 50p {2*tclk-50p} {4*tclk})"
        } else {
            lappend lines "vd$slice d$slice 0 pulse([dict get $options low] {vdd} {tfirst+0.7n-25p} 50p 50p {tclk-50p} {2*tclk})"
        }
    }

    # hold one output through one cycle
    # A series pulse cancels the output's edges into and out of that cycle.
    lassign [dict get $options miss] slice cycle
    if {$slice ne ""} {
        set hold [expr {$cycle % 2 ? "-vdd" : "vdd"}]
        set lines [string map [list "vd$slice d$slice 0" "vd$slice d${slice}_free 0"] $lines]
        lappend lines "vd${slice}_hold d$slice d${slice}_free pulse(0 {$hold}\
            {tfirst+[expr {$cycle - 1}]*tclk+0.7n-25p} 50p 50p {tclk-50p} 1)"
    }
    return [join $lines \n]
}

# run the measure on a stand-in and compare its figures
proc tile_kick_case {name circuit expected} {
    stand_in_case $name "$name\n$circuit\n[tile_kick_measure]\n.end" kickback_mv $expected
}

# check opposite kicks with a known answer
# At each sampling instant vrp sits 0.3 mV low and vrn 0.2 mV high, so the difference moves
# 0.5 mV. The larger rings after the instant, the start-up kicks on cycles 1 and 2 and the
# offset that dies before the settled level lie outside the measure and must not count.
tile_kick_case tile_kick_opposite [tile_kick_circuit \
    {early 5m every -0.3m ring 0.9m start 2m} {early -5m every 0.2m ring -0.6m start -2m}] {
    kick_vrp_mv {0.3 0.01} kick_vrn_mv {0.2 0.01} kick_diff_mv {0.5 0.01} kickback_mv {0.5 0.01}
}

# pick the larger tap in both orders
# Both taps move down, so the difference is smaller than the larger tap.
tile_kick_case tile_kick_vrp_larger [tile_kick_circuit {every -0.8m} {every -0.3m}] {
    kick_vrp_mv {0.8 0.01} kick_vrn_mv {0.3 0.01} kick_diff_mv {0.5 0.01} kickback_mv {0.8 0.01}
}
tile_kick_case tile_kick_vrn_larger [tile_kick_circuit {every -0.3m} {every -0.8m}] {
    kick_vrp_mv {0.3 0.01} kick_vrn_mv {0.8 0.01} kick_diff_mv {0.5 0.01} kickback_mv {0.8 0.01}
}

# pick the largest cycle, first or last, by magnitude
# Every instant sits 0.2 mV high on vrp and 0.2 mV low on vrn, except one where vrp sits
# 0.7 mV low and vrn 0.6 mV high.
tile_kick_case tile_kick_first_cycle [tile_kick_circuit {every 0.2m cycle 3 -0.9m} {every -0.2m cycle 3 0.8m}] {
    kick_vrp_mv {0.7 0.01} kick_vrn_mv {0.6 0.01} kick_diff_mv {1.3 0.01} kickback_mv {1.3 0.01}
}
tile_kick_case tile_kick_last_cycle [tile_kick_circuit {every 0.2m cycle 40 -0.9m} {every -0.2m cycle 40 0.8m}] {
    kick_vrp_mv {0.7 0.01} kick_vrn_mv {0.6 0.01} kick_diff_mv {1.3 0.01} kickback_mv {1.3 0.01}
}

# accept outputs that rest just under ground
# The drawn latch holds its low output a few microvolts below ground, which is still a decision.
tile_kick_case tile_kick_low_under_ground [tile_kick_circuit {every -0.3m} {every 0.2m} low -3u] {
    kick_vrp_mv {0.3 0.01} kick_vrn_mv {0.2 0.01} kickback_mv {0.5 0.01}
}

# refuse outputs that never fall through vdd/2
# They swing between 0.7 V and vdd, so no decision ever reads low.
tile_kick_case tile_kick_weak_low [tile_kick_circuit {every -0.3m} {every 0.2m} low 0.7] fails

# refuse a stuck output
tile_kick_case tile_kick_stuck_output [tile_kick_circuit {every -0.3m} {every 0.2m} stuck 2] fails

# refuse an output that toggles every second cycle
tile_kick_case tile_kick_skipped_cycle [tile_kick_circuit {every -0.3m} {every 0.2m} skip 1] fails

# refuse an output that misses the decision of cycle 20
# It crosses vdd/2 39 times in the run, two fewer than the other outputs.
tile_kick_case tile_kick_missed_decision [tile_kick_circuit {every -0.3m} {every 0.2m} miss {3 20}] fails

# refuse a clock that stops after cycle 28
tile_kick_case tile_kick_stopped_clock [tile_kick_circuit {every -0.3m} {every 0.2m} clock 150n] fails

# refuse a missing tap
tile_kick_case tile_kick_missing_vrn [tile_kick_circuit {every -0.3m} none] fails
