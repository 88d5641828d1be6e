# Clock to output as bench/tile_delay.sp measures it

# take the bench's thresholds and its control block
proc tile_delay_measure {} {
    return [bench_measure tile_delay.sp csparam]
}

# write one slice output, toggling every given number of cycles or stuck low
# The first edge follows the first clock edge by the rise delay, the next edge follows the
# clock edge after it by the fall delay, and so on.
proc tile_delay_output {slice timing} {
    if {$timing eq "stuck"} { return "vd$slice d$slice 0 0" }
    lassign $timing rise fall cycles
    if {$cycles eq ""} { set cycles 1 }
    set width "{$cycles*tclk+$fall-$rise-50p}"
    return "vd$slice d$slice 0 pulse(0 {vdd} {tfirst+$rise-25p} 50p 50p $width {2*$cycles*tclk})"
}

# leaf clock inside the tile and four slice outputs
# The leaf clock crosses vdd/2 at 5, 10, 15 ns and on, so rises 3 to 6 fall at 15 to 30 ns.
proc tile_delay_circuit {outputs {clock "pulse(0 {vdd} {tfirst-25p} 50p 50p {tclk/2-50p} {tclk})"}} {
    set lines [list ".param vdd=1.2 tclk=5n tfirst=5n" ".subckt leaf_clock" \
        "vleaf clk 0 $clock" ".ends" "xtile leaf_clock"]
    set slice 0
    foreach timing $outputs {
        lappend lines [tile_delay_output $slice $timing]
        incr slice
    }
    return [join $lines \n]
}

# run the measure on a stand-in and compare its figure
proc tile_delay_case {name circuit expected} {
    stand_in_case $name "$name\n$circuit\n[tile_delay_measure]\n.end" clk_to_q_ns $expected
}

# check equal slices with a known delay
# Every output crosses 0.7 ns after each rising clock edge. The falling clock edge would read
# 3.2 ns, the next crossing after it.
set tile_delay_fast {0.7n 0.7n}
tile_delay_case tile_delay_equal [tile_delay_circuit [list $tile_delay_fast $tile_delay_fast \
    $tile_delay_fast $tile_delay_fast]] {clk_to_q_ns {0.7 0.01}}

# pick the slow slice in both orders
tile_delay_case tile_delay_slow_last [tile_delay_circuit [list $tile_delay_fast $tile_delay_fast \
    $tile_delay_fast {1.1n 1.1n}]] {clk_to_q_ns {1.1 0.01}}
tile_delay_case tile_delay_slow_first [tile_delay_circuit [list {1.1n 1.1n} $tile_delay_fast \
    $tile_delay_fast $tile_delay_fast]] {clk_to_q_ns {1.1 0.01}}

# pick the slow output edge in both orders
# Outputs rise after rises 3 and 5 and fall after rises 4 and 6.
tile_delay_case tile_delay_slow_fall [tile_delay_circuit [list $tile_delay_fast {0.7n 1.1n} \
    $tile_delay_fast $tile_delay_fast]] {clk_to_q_ns {1.1 0.01}}
tile_delay_case tile_delay_slow_rise [tile_delay_circuit [list $tile_delay_fast $tile_delay_fast \
    {1.1n 0.7n} $tile_delay_fast]] {clk_to_q_ns {1.1 0.01}}

# refuse a stuck output
tile_delay_case tile_delay_stuck_output [tile_delay_circuit [list $tile_delay_fast $tile_delay_fast \
    stuck $tile_delay_fast]] fails

# refuse an output that toggles every second cycle
# Its crossing after rise 4 comes one cycle late, 5.7 ns after the edge.
tile_delay_case tile_delay_skipped_cycle [tile_delay_circuit [list $tile_delay_fast {0.7n 0.7n 2} \
    $tile_delay_fast $tile_delay_fast]] fails

# refuse a clock that never reaches vdd/2
tile_delay_case tile_delay_weak_clock [tile_delay_circuit [list $tile_delay_fast $tile_delay_fast \
    $tile_delay_fast $tile_delay_fast] "pulse(0 0.5 {tfirst-25p} 50p 50p {tclk/2-50p} {tclk})"] fails
