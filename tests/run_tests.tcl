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

# text of a bench deck
proc bench_deck {deck} {
    global root
    set channel [open [file join $root bench $deck]]
    set text [read $channel]
    close $channel
    return $text
}

# control block of a bench deck, after the parameter lines that it reads
# "csparam" brings the .csparam lines along, "param" the .param and .csparam lines.
proc bench_measure {deck {parameters none}} {
    set text [bench_deck $deck]
    if {![regexp {\n(\.control\n.*?\n\.endc)\n} $text -> control]} {
        error "bench/$deck has no control block"
    }
    switch $parameters {
        none { set lines {} }
        csparam { set lines [regexp -all -inline -line {^\.csparam .*$} $text] }
        param { set lines [regexp -all -inline -line {^\.(?:cs)?param .*$} $text] }
    }
    return [join [concat $lines [list $control]] \n]
}

# run ngspice on a deck in the work folder
# Returns the exit status, the output and the figures printed as "name = value".
# write a text file into the work folder, under a subfolder where the name has one
proc work_file {name text} {
    global work
    set path [file join $work $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc spice_run {name text} {
    global work
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set status [catch {exec ngspice -b $path 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)$} $line -> figure value]} { dict set figures $figure $value }
    }
    return [list $status $output $figures]
}

# record a case that must give none of the named figures
proc record_refusal {name status figures names} {
    set printed {}
    foreach figure $names {
        if {[dict exists $figures $figure]} { lappend printed "$figure = [dict get $figures $figure]" }
    }
    record $name [expr {$status || [llength $printed] == 0}] "ngspice exited 0 and printed [join $printed {, }]"
}

# run a bench's measure on a stand-in and compare its figures
# An expected "fails" means that the stand-in must give no such figure.
proc stand_in_case {name text figure expected} {
    puts "running $name"
    lassign [spice_run $name $text] status output figures
    if {$expected eq "fails"} {
        record_refusal $name $status $figures $figure
        return
    }
    if {$status} {
        record $name 0 "ngspice failed: [string range $output end-300 end]"
        return
    }
    record_figures $name $figures $expected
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
