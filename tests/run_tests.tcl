#!/usr/bin/env tclsh
# Measurement script tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests synth.tcl]
set script [file join $root scripts nik_measure.tcl]
set work [file join $root build tests]
file delete -force $work
file mkdir $work

set passed 0
set failed 0
set missed {}

# cases that fail and stay listed, with their reason
set known_misses [dict create]
set misses_file [file join $root tests known_misses.txt]
if {[file exists $misses_file]} {
    set channel [open $misses_file]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(\S+)\s+(.+)$} $line -> name reason] && ![string match #* $name]} {
            dict set known_misses $name $reason
        }
    }
    close $channel
}

proc record {name ok detail} {
    global passed failed missed known_misses
    if {$ok} {
        incr passed
        puts "pass  $name"
    } elseif {[dict exists $known_misses $name]} {
        incr failed
        lappend missed $name
        puts "miss  $name: $detail (listed: [dict get $known_misses $name])"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

# compare printed figures with expected values and tolerances
proc record_figures {name figures expected} {
    set problems {}
    dict for {figure want} $expected {
        lassign $want value tolerance
        if {![dict exists $figures $figure]} {
            lappend problems "$figure missing"
        } elseif {abs([dict get $figures $figure] - $value) > $tolerance} {
            lappend problems "$figure = [dict get $figures $figure], expected $value +- $tolerance"
        }
    }
    record $name [expr {[llength $problems] == 0}] [join $problems {; }]
}

# run the script on one case and compare its figures
proc measure_case {name mode arguments description expected} {
    global script work
    set path [file join $work $name.txt]
    if {$description ne "none"} { synth::write $path $description }
    set status [catch {exec tclsh $script $mode --file $path {*}$arguments 2>@1} output]
    if {$expected eq "fails"} {
        record $name $status "the script exited 0 and printed: [string range $output 0 200]"
        return
    }
    if {$status} {
        record $name 0 "the script failed: $output"
        return
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} { dict set figures $figure $value }
    }
    record_figures $name $figures $expected
}

# run every case file
foreach case [lsort [glob -directory [file join $root tests cases] *.tcl]] {
    puts "case file [file tail $case]"
    source $case
}

foreach name [dict keys $known_misses] {
    if {$name ni $missed} { puts "note: listed miss $name passed or did not run" }
}
puts "$passed passed, $failed failed"
set unlisted [expr {$failed - [llength $missed]}]
exit [expr {$unlisted > 0}]
