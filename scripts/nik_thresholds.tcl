# Nikspread threshold search

namespace eval nik::thresholds {
    variable slices_per_tile 4
}

# score a level by what it tells about the open intervals around it
# Each open interval that holds the level gains the binary entropy of the split, so a level
# that halves several slices of a tile at once beats one that halves a single slice.
proc nik::thresholds::score {intervals level resolution} {
    set score 0.0
    foreach interval $intervals {
        lassign $interval low high
        if {$high - $low <= $resolution || $level <= $low || $level >= $high} { continue }
        set share [expr {($level - $low) / ($high - $low)}]
        set score [expr {$score - $share * log($share) - (1.0 - $share) * log(1.0 - $share)}]
    }
    return $score
}

# choose one tile's next level
# Candidates are the middles of the open intervals. Returns "" once every interval is closed.
proc nik::thresholds::choose_level {intervals resolution} {
    set best ""
    set best_score 0.0
    foreach interval $intervals {
        lassign $interval low high
        if {$high - $low <= $resolution} { continue }
        set level [expr {($low + $high) / 2.0}]
        set score [score $intervals $level $resolution]
        if {$best eq "" || $score > $best_score} {
            set best $level
            set best_score $score
        }
    }
    return $best
}

# narrow one slice's interval by one reading
# A slice that decides high at a level has its threshold below it. An unresolved slice sits
# at its threshold within the regeneration's reach, so its interval closes on the level.
proc nik::thresholds::narrow {interval level decision} {
    lassign $interval low high
    if {$level <= $low || $level >= $high} { return $interval }
    switch -- $decision {
        1 { return [list $low $level] }
        0 { return [list $level $high] }
        u { return [list $level $level] }
        default { error "decision '$decision' is not 1, 0 or u" }
    }
}

# search every threshold of the array
# measure is called with one level for each tile and returns one decision for each slice.
proc nik::thresholds::search {measure args} {
    variable slices_per_tile
    array set option {-range 0.256 -limit 0.8 -resolution 1e-3 -tiles 16 -steps 48 -progress ""}
    foreach {key value} $args {
        if {![info exists option($key)]} { error "unknown option $key" }
        set option($key) $value
    }
    foreach key {-range -limit -resolution} {
        if {![string is double -strict $option($key)] || $option($key) <= 0} {
            error "$key must be a positive number, not '$option($key)'"
        }
    }
    foreach key {-tiles -steps} {
        if {![string is integer -strict $option($key)] || $option($key) < 1} {
            error "$key must be a positive whole number, not '$option($key)'"
        }
    }
    # close an interval at the resolution, with room for rounding
    set option(-resolution) [expr {$option(-resolution) * (1.0 + 1e-9)}]

    set slices [expr {$option(-tiles) * $slices_per_tile}]
    set range $option(-range)
    set intervals [lrepeat $slices [list [expr {-$range}] $range]]
    set floors [lrepeat $slices [expr {-$range}]]
    set ceilings [lrepeat $slices $range]

    # step until every interval is closed
    set step 0
    while 1 {
        set levels {}
        set open 0
        for {set tile 0} {$tile < $option(-tiles)} {incr tile} {
            set first [expr {$tile * $slices_per_tile}]
            set own [lrange $intervals $first [expr {$first + $slices_per_tile - 1}]]
            set level [choose_level $own $option(-resolution)]
            if {$level eq ""} {
                set level [expr {([lindex $own 0 0] + [lindex $own 0 1]) / 2.0}]
            } else {
                incr open
            }
            lappend levels $level
        }
        if {$open == 0} { break }
        if {$step == $option(-steps)} {
            error "thresholds still open after $step steps"
        }
        incr step

        set decisions [{*}$measure $levels]
        if {[llength $decisions] != $slices} {
            error "step $step read [llength $decisions] decisions, not $slices"
        }
        set next {}
        for {set slice 0} {$slice < $slices} {incr slice} {
            set level [lindex $levels [expr {$slice / $slices_per_tile}]]
            lappend next [narrow [lindex $intervals $slice] $level [lindex $decisions $slice]]
        }
        set intervals $next

        # widen an interval that closed on the edge of its range
        # Such a slice never read the other decision, so its threshold may lie beyond the edge.
        for {set slice 0} {$slice < $slices} {incr slice} {
            lassign [lindex $intervals $slice] low high
            if {$high - $low > $option(-resolution)} { continue }
            if {$low == [lindex $floors $slice]} {
                set low [expr {$low - $range}]
                lset floors $slice $low
            } elseif {$high == [lindex $ceilings $slice]} {
                set high [expr {$high + $range}]
                lset ceilings $slice $high
            } else {
                continue
            }
            if {abs($low) > $option(-limit) || abs($high) > $option(-limit)} {
                error "slice $slice has its threshold outside +-$option(-limit) V"
            }
            lset intervals $slice [list $low $high]
        }
        if {$option(-progress) ne ""} { {*}$option(-progress) $step $open }
    }

    set thresholds {}
    foreach interval $intervals {
        lassign $interval low high
        lappend thresholds [expr {($low + $high) / 2.0}]
    }
    return [dict create thresholds $thresholds intervals $intervals steps $step]
}

# ngspice session on the threshold deck
# The deck stays loaded, so every step keeps the mismatch that the seed drew at parse time.
# -all 1 keeps every vector, for reading every node of an operating point.
proc nik::thresholds::open_session {deck args} {
    array set option {-tiles 16 -stop 2.4e-9 -step 50e-12 -log "" -save {} -all 0}
    array set option $args
    set channel [open "|ngspice -p [list $deck] 2>@1" r+]
    fconfigure $channel -buffering line
    set session [dict create channel $channel tiles $option(-tiles) stop $option(-stop) \
        step $option(-step) log $option(-log)]
    if {!$option(-all)} {
        set names {}
        for {set slice 0} {$slice < 4 * $option(-tiles)} {incr slice} { lappend names d$slice }
        command $session "save vdd [join $option(-save) { }] $names"
    }
    return $session
}

proc nik::thresholds::close_session {session} {
    set channel [dict get $session channel]
    puts $channel quit
    catch {close $channel}
}

# send one command and collect its output up to a marker
proc nik::thresholds::command {session text} {
    set channel [dict get $session channel]
    puts $channel $text
    puts $channel "echo nik_marker_end"
    set lines {}
    while 1 {
        if {[gets $channel line] < 0} { error "ngspice ended during '$text'" }
        if {[dict get $session log] ne ""} { puts [dict get $session log] $line }
        if {[string trim $line] eq "nik_marker_end"} { break }
        if {[regexp {^\s*(Error|error):} $line] || [string match "*doAnalyses*" $line]
                || [string match "*simulation(s) aborted*" $line]} {
            error "ngspice: $line (during '$text')"
        }
        lappend lines $line
    }
    return $lines
}

# read the last value of each named vector
proc nik::thresholds::final_values {session names} {
    set expressions [lmap name $names { string cat $name {[length(} $name {)-1]} }]
    set values [dict create]
    foreach line [command $session "print [join $expressions { }]"] {
        if {[regexp {^(\S+)\[length\(\S+\)-1\]\s*=\s*(\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} { error "ngspice printed '$value' for $name" }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} { error "ngspice printed no final value of $name" }
    }
    return $values
}

# read every node voltage after an operating point, in a session that keeps every vector
# Branch currents and the devices' own inner nodes carry a '#' in their names and are left out.
proc nik::thresholds::node_voltages {session} {
    set plot ""
    foreach line [command $session "echo nik_plot \$curplot"] {
        regexp {^nik_plot (\S+)$} [string trim $line] -> plot
    }
    if {![string match op* $plot]} { error "the current plot is '$plot', not an operating point" }
    set values [dict create]
    foreach line [command $session "print all"] {
        if {[regexp {^(\S+)\s*=\s*(\S+)$} [string trim $line] -> name value] && ![string match *#* $name]} {
            if {![string is double -strict $value]} { error "ngspice printed '$value' for $name" }
            dict set values $name $value
        }
    }
    if {[dict size $values] == 0} { error "ngspice printed no node voltage" }
    return $values
}

# read scalar values after an operating point
proc nik::thresholds::point_values {session names} {
    set values [dict create]
    foreach line [command $session "print [join $names { }]"] {
        if {[regexp {^(\S+)\s*=\s*(\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} { error "ngspice printed '$value' for $name" }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} { error "ngspice printed no value of $name" }
    }
    return $values
}

# one search step: set each tile's level, run one cycle from the operating point, read
proc nik::thresholds::measure {session common levels} {
    set tiles [dict get $session tiles]
    if {[llength $levels] != $tiles} { error "[llength $levels] levels for $tiles tiles" }
    set tile 0
    foreach level $levels {
        command $session "alter vp$tile dc = [expr {$common + $level / 2.0}]"
        command $session "alter vn$tile dc = [expr {$common - $level / 2.0}]"
        incr tile
    }
    set stop [dict get $session stop]
    command $session "tran [dict get $session step] $stop"

    set names {time vdd}
    for {set slice 0} {$slice < 4 * $tiles} {incr slice} { lappend names d$slice }
    set values [final_values $session $names]
    if {[dict get $values time] < 0.999 * $stop} {
        error "the transient ended at [dict get $values time] s, before $stop s"
    }
    set supply [dict get $values vdd]
    set decisions {}
    for {set slice 0} {$slice < 4 * $tiles} {incr slice} {
        set value [dict get $values d$slice]
        if {$value > 0.9 * $supply} {
            lappend decisions 1
        } elseif {$value < 0.1 * $supply} {
            lappend decisions 0
        } else {
            lappend decisions u
        }
    }
    return $decisions
}
