#!/usr/bin/env tclsh
# Nikspread macro DC levels and model agreement

source [file join [file dirname [info script]] .. scripts nik_bench.tcl]
namespace import nik::bench::say

set split_code 8
set settle 1
set counted 10

proc fail {message} {
    puts stderr "macro_dc: $message"
    exit 1
}

if {[catch {nik::bench::environment} environment]} { fail $environment }
set directory [dict get $environment dir]
set root $nik::bench::root

# start the macro deck
# The threshold search needs nothing from the macro deck, so it runs beside it, which keeps
# the whole run within the time of the macro deck alone.
say "macro deck at [dict get $environment corner], seed [dict get $environment seed]"
set deck [nik::bench::wrap_deck bench/macro_dc.sp [file join $directory macro_dc.sp] $environment]
if {[catch {nik::bench::start_batch $deck [file join $directory macro_dc.log]} macro_batch]} {
    fail $macro_batch
}

# search the thresholds at the macro deck's split code
say "threshold deck at code $split_code"
if {[catch {nik::bench::thresholds $environment $split_code 1e-3 thresholds} search]} {
    nik::bench::stop_batch $macro_batch
    fail "threshold search: $search"
}
set thresholds [dict get $search thresholds]
set delta [dict get $search delta]
say [format "%d steps in %d s, split %.2f mV" [dict get $search steps] [dict get $search seconds] \
    [expr {1e3 * $delta}]]

# measure the macro deck's levels
if {[catch {nik::bench::finish_batch $macro_batch} message]} { fail $message }
say "macro deck done"
set decisions_file [file join $directory macro_decisions.txt]
if {[catch {
    exec tclsh [file join $root scripts nik_measure.tcl] dc --preamble 2 --levels 8 --settle $settle \
        --count $counted --file [file join $directory samples.txt] --decisions $decisions_file 2>@1
} measured]} {
    fail "the level measurement failed: $measured"
}
puts $measured
set macro [nik::bench::figures $measured]
set levels {}
set macro_means {}
for {set level 0} {$level < 8} {incr level} {
    lappend levels [expr {1e-3 * [nik::bench::figure $macro level_mv_$level nik_measure]}]
    lappend macro_means [nik::bench::figure $macro mean_count_$level nik_measure]
}
set macro_ones {}
set channel [open $decisions_file]
foreach line [split [string trim [read $channel]] \n] {
    if {![regexp {^ones (\d+) (.*)$} $line -> level values] || [llength $values] != 64} {
        fail "cannot read '$line' in $decisions_file"
    }
    lappend macro_ones $values
}
close $channel
if {[llength $macro_ones] != 8} { fail "$decisions_file holds [llength $macro_ones] levels, not 8" }

# place each slice at its threshold found at this code
# The model subtracts s g delta(k) from theta, so theta is stored with that term added back.
# ngspice's devices are silent in a transient, so the model's noise is off for this comparison.
set model_thetas {}
set slice 0
foreach threshold $thresholds {
    set sign [expr {$slice % 2 == 0 ? 1 : -1}]
    lappend model_thetas [expr {$threshold - $sign * $delta}]
    incr slice
}
set deltas [lrepeat 16 0.0]
lset deltas $split_code $delta
set params [file join $directory model_params.txt]
nik::bench::write_params $params $model_thetas [lrepeat 64 1.0] $deltas 0.0 0.0 1
set levels_file [file join $directory model_levels.txt]
set channel [open $levels_file w]
puts $channel [join $levels \n]
close $channel

# run the model at the measured levels
if {[catch {
    set binary [nik::bench::compile_model $directory]
    set text [nik::bench::run_model $binary [list +params=$params +mode=dc +code=$split_code \
        +levels=$levels_file +settle=$settle +count=$counted] [file join $directory model_dc.txt]]
    lassign [nik::bench::model_levels $text] model_means model_ones
} message]} {
    fail $message
}
if {[llength $model_means] != 8} { fail "the model gave [llength $model_means] levels, not 8" }

# compare mean counts and each slice's decisions
set agreement 0.0
set differing 0
for {set level 0} {$level < 8} {incr level} {
    set difference [expr {abs([lindex $model_means $level] - [lindex $macro_means $level])}]
    if {$difference > $agreement} { set agreement $difference }
    puts [format "model_count_%d = %.2f" $level [lindex $model_means $level]]
    for {set slice 0} {$slice < 64} {incr slice} {
        set from_model [lindex $model_ones $level $slice]
        set from_macro [lindex $macro_ones $level $slice]
        if {$from_model != $from_macro} {
            incr differing
            puts [format "differs: level %d (%.1f mV), slice %d, threshold %.1f mV, high in %d of %d cycles on transistors and %d in the model" \
                $level [expr {1e3 * [lindex $levels $level]}] $slice [expr {1e3 * [lindex $thresholds $slice]}] \
                $from_macro $counted $from_model]
        }
    }
}
for {set slice 0} {$slice < 64} {incr slice} {
    puts [format "threshold_mv_%d = %.2f" $slice [expr {1e3 * [lindex $thresholds $slice]}]]
}
puts "differing_decisions = $differing"
puts "threshold_steps = [dict get $search steps]"
puts [format "agreement_counts = %.2f" $agreement]
