# Threshold search of the threshold deck

source [file join $root scripts nik_thresholds.tcl]

# ideal array: a slice decides high when its tile's level lies above its threshold
proc ideal_array {thresholds levels} {
    set decisions {}
    set slice 0
    foreach threshold $thresholds {
        set level [lindex $levels [expr {$slice / 4}]]
        lappend decisions [expr {$level > $threshold ? 1 : 0}]
        incr slice
    }
    return $decisions
}

proc largest_error {found expected} {
    set largest 0.0
    foreach a $found b $expected { set largest [expr {max($largest, abs($a - $b))}] }
    return $largest
}

# draw 64 thresholds with a split of +-40 mV, from a fixed generator
proc drawn_thresholds {sigma split} {
    set state 12345
    set result {}
    for {set slice 0} {$slice < 64} {incr slice} {
        set sum 0.0
        for {set term 0} {$term < 12} {incr term} {
            set state [expr {(1103515245 * $state + 12345) % 2147483648}]
            set sum [expr {$sum + double($state) / 2147483648.0}]
        }
        set sign [expr {$slice % 2 == 0 ? 1 : -1}]
        lappend result [expr {$sigma * ($sum - 6.0) + $sign * $split}]
    }
    return $result
}

# find known thresholds to half the resolution
set known [drawn_thresholds 0.045 0.04]
set result [nik::thresholds::search [list ideal_array $known] -resolution 1e-3]
set error [largest_error [dict get $result thresholds] $known]
record thresholds_known [expr {$error <= 0.5e-3}] "largest error [format %.3f [expr {1e3 * $error}]] mV"
record thresholds_steps [expr {[dict get $result steps] <= 32}] "[dict get $result steps] steps"

# catch a search whose readings are taken with the sign swapped
proc swapped_array {thresholds levels} {
    lmap decision [ideal_array $thresholds $levels] { expr {1 - $decision} }
}
set status [catch {nik::thresholds::search [list swapped_array $known] -resolution 1e-3} result]
if {!$status} {
    set error [largest_error [dict get $result thresholds] $known]
    record thresholds_swapped_sign [expr {$error > 10e-3}] "swapped readings still gave [format %.3f [expr {1e3 * $error}]] mV"
} else {
    record thresholds_swapped_sign 1 ""
}

# reach thresholds beyond the first range, on either side
# Each widening costs its slice a bisection of the new range, so this case gets more steps.
set far [lreplace $known 5 6 0.41 -0.37]
set result [nik::thresholds::search [list ideal_array $far] -resolution 1e-3 -steps 64]
set error [largest_error [dict get $result thresholds] $far]
record thresholds_beyond_range [expr {$error <= 0.5e-3}] "largest error [format %.3f [expr {1e3 * $error}]] mV"

# refuse a threshold beyond the limit
set status [catch {nik::thresholds::search [list ideal_array [lreplace $known 9 9 1.5]]} message]
record thresholds_beyond_limit [expr {$status && [string match "*slice 9*" $message]}] "gave '$message'"

# close an unresolved slice on its level
set narrowed [nik::thresholds::narrow {-0.1 0.1} 0.02 u]
record thresholds_unresolved [expr {$narrowed eq {0.02 0.02}}] "gave $narrowed"

# narrow from either side
set high [nik::thresholds::narrow {-0.1 0.1} 0.02 1]
set low [nik::thresholds::narrow {-0.1 0.1} 0.02 0]
record thresholds_narrow_sides [expr {$high eq {-0.1 0.02} && $low eq {0.02 0.1}}] "gave $high and $low"

# prefer the level that splits most intervals, whichever comes first
set overlapping {{-0.1 0.1} {-0.08 0.12} {0.3 0.31} {-0.09 0.11}}
set lone {{0.3 0.31} {-0.1 0.1} {-0.08 0.12} {-0.09 0.11}}
set first [nik::thresholds::choose_level $overlapping 1e-3]
set second [nik::thresholds::choose_level $lone 1e-3]
record thresholds_choose_level [expr {abs($first) < 0.03 && abs($second) < 0.03}] "chose $first and $second"

# refuse a garbled or short reading
proc garbled_array {levels} { lreplace [lrepeat 64 1] 3 3 x }
proc short_array {levels} { lrepeat 63 1 }
set status [catch {nik::thresholds::search garbled_array} message]
record thresholds_garbled [expr {$status && [string match "*'x'*" $message]}] "gave '$message'"
set status [catch {nik::thresholds::search short_array} message]
record thresholds_short [expr {$status && [string match "*63 decisions*" $message]}] "gave '$message'"

# run the ngspice session on a stand-in array
# Each slice is a comparison in a B source with a known threshold, and the tile inputs carry the
# same source names as the threshold deck. The search must find the thresholds through ngspice.
proc stand_in_array {path thresholds {broken 0}} {
    set lines [list "Stand-in array for the threshold session" "vsupply vdd 0 1.2"]
    for {set tile 0} {$tile < 16} {incr tile} {
        lappend lines "vp$tile vip$tile 0 0.75" "vn$tile vin$tile 0 0.75"
        for {set position 0} {$position < 4} {incr position} {
            set slice [expr {4 * $tile + $position}]
            if {$broken && $slice == 17} { continue }
            set threshold [lindex $thresholds $slice]
            lappend lines "bd$slice d$slice 0 v = (v(vip$tile) - v(vin$tile) > $threshold) ? v(vdd) : 0"
            lappend lines "rd$slice d$slice 0 1meg"
        }
    }
    lappend lines ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
set deck [file join $work thresholds_stand_in.sp]
stand_in_array $deck $known
puts "running thresholds_session"
set session [nik::thresholds::open_session $deck]
set status [catch {
    nik::thresholds::search [list nik::thresholds::measure $session 0.75] -resolution 3e-3
} result]
nik::thresholds::close_session $session
if {$status} {
    record thresholds_session 0 $result
} else {
    set error [largest_error [dict get $result thresholds] $known]
    record thresholds_session [expr {$error <= 1.5e-3}] "largest error [format %.3f [expr {1e3 * $error}]] mV"
}

# refuse a stand-in with a missing decision line
set deck [file join $work thresholds_missing.sp]
stand_in_array $deck $known 1
set session [nik::thresholds::open_session $deck]
set status [catch {nik::thresholds::measure $session 0.75 [lrepeat 16 0.0]} message]
nik::thresholds::close_session $session
record thresholds_session_missing_line $status "read a missing line: $message"

# read every node of an operating point, for the search's nodesets
# A divider of 1 and 3 kohm from 1.2 V puts its middle at 0.9 V and its top at 1.2 V; the
# supply's branch current carries a '#' and must be left out. A swapped divider would give 0.3 V.
set deck [file join $work thresholds_nodes.sp]
set channel [open $deck w]
puts $channel "Divider for the operating point's nodes\nvsupply top 0 1.2\nrupper top middle 1k\nrlower middle 0 3k\n.end"
close $channel
puts "running thresholds_node_voltages"
set session [nik::thresholds::open_session $deck -tiles 0 -all 1]
set status [catch {
    nik::thresholds::command $session op
    nik::thresholds::node_voltages $session
} nodes]
nik::thresholds::close_session $session
if {$status} {
    record thresholds_node_voltages 0 $nodes
} else {
    set problems {}
    foreach {name value} {middle 0.9 top 1.2} {
        if {![dict exists $nodes $name]} {
            lappend problems "no $name"
        } elseif {abs([dict get $nodes $name] - $value) > 1e-6} {
            lappend problems "$name = [dict get $nodes $name], expected $value"
        }
    }
    dict for {name value} $nodes {
        if {[string match *#* $name]} { lappend problems "kept $name" }
    }
    if {[dict size $nodes] != 2} { lappend problems "[dict size $nodes] nodes, expected 2" }
    record thresholds_node_voltages [expr {[llength $problems] == 0}] [join $problems {; }]
}

# refuse to read the nodes before any analysis has run
set session [nik::thresholds::open_session $deck -tiles 0 -all 1]
set status [catch {nik::thresholds::node_voltages $session} message]
nik::thresholds::close_session $session
record thresholds_node_voltages_no_analysis $status "read nodes with no analysis: $message"
