#!/usr/bin/env tclsh
# Nikspread split: third-harmonic reduction of the ladder's split

source [file join [file dirname [info script]] .. scripts nik_sets.tcl]
namespace import nik::bench::say

# The sets are drawn at the budgeted threshold spread of 42 mV at typical, with unit gains and
# no noise, so the ladder's split is the only simulated figure that moves the result.
set sigma 42e-3
set gain 1.0

proc fail {message} {
    puts stderr "split: $message"
    exit 1
}

if {[catch {nik::bench::environment} environment]} { fail $environment }
set directory [dict get $environment dir]

# take the split at every code from the ladder's operating point
say "ladder at every code, [dict get $environment corner]"
if {[catch {nik::sets::ladder_deltas $environment} deltas]} { fail "ladder: $deltas" }
say [format "split %.2f mV at code 1, %.2f mV at code 15" [expr {1e3 * [lindex $deltas 1]}] \
    [expr {1e3 * [lindex $deltas 15]}]]

# trim and take the tones of the drawn sets
if {[catch {nik::sets::run $directory $sigma $gain $deltas 0.0 0.0} sets]} { fail $sets }
if {[catch {nik::sets::summary $sets} summary]} { fail $summary }

# report
nik::sets::print_deltas $deltas
puts "codes: [join [dict get $summary codes] { }]"
puts [format "sfdr_db = %.2f" [dict get $summary sfdr_db]]
puts [format "hd3_reduction_db = %.2f" [dict get $summary hd3_reduction_db]]
