# Ladder split and drawn threshold sets

source [file join $root scripts nik_sets.tcl]

# run the ladder deck on a stand-in ladder
# The bench deck names its supplies by a path from the project's root, which ngspice finds
# through the source path that the start-up file in the deck's folder sets.
# The stand-in moves VRP up and VRN down by 2.5 mV for each unit of the code, so the split is
# 5 mV times the code, and a swapped bit order, sign or factor of two shows at once.
proc ladder_case {name netlist} {
    global root work
    set folder [file join $work sets_$name]
    file mkdir $folder
    set header [work_file sets_$name/header.spice ".param vdd=1.2 vddd=1.2"]
    work_file sets_$name/.spiceinit "set num_threads=1\nsetcs sourcepath = ( \$sourcepath '$root' )"
    set environment [dict create dir $folder header $header netlist $netlist vddd 1.2]
    set status [catch {nik::sets::ladder_deltas $environment} result]
    return [list $status $result]
}

set ladder [work_file sets_ladder.spice [join {
    ".subckt nik_ladder vrefh vrefl split3 split2 split1 split0 vrp vrn vcm vdd vss"
    "bcode code vss v = (v(split0) + 2*v(split1) + 4*v(split2) + 8*v(split3)) / 1.2"
    "rcode code vss 1k"
    "bp vrp vss v = 0.75 + 2.5m*v(code)"
    "bn vrn vss v = 0.75 - 2.5m*v(code)"
    "rcm vcm vss 1k"
    ".ends"
} \n]]
puts "running sets_ladder_known"
lassign [ladder_case known $ladder] status deltas
set worst 0.0
if {!$status} {
    set code 0
    foreach delta $deltas {
        set worst [expr {max($worst, abs($delta - 5e-3 * $code))}]
        incr code
    }
}
record sets_ladder_known [expr {!$status && [llength $deltas] == 16 && $worst < 1e-6}] \
    "gave $deltas"

# refuse a netlist that holds no ladder
puts "running sets_ladder_missing"
lassign [ladder_case missing [work_file sets_no_ladder.spice ".subckt nik_bias a b\n.ends"]] status result
record sets_ladder_missing $status "a netlist without the ladder gave $result"

# take the third harmonic of a noise-free tone from known thresholds
# Each count is the number of slices whose shifted threshold lies below the sample. The tone
# is coherent, so the counter's latency only rotates the record and leaves the spectrum alone.
proc ideal_count {thetas split input} {
    set count 0
    set slice 0
    foreach theta $thetas {
        set sign [expr {$slice % 2 == 0 ? 1 : -1}]
        if {$input - $theta - $sign * $split > 0} { incr count }
        incr slice
    }
    return $count
}

proc ideal_third {thetas split amplitude} {
    set counts {}
    for {set sample 0} {$sample < $nik::sets::points} {incr sample} {
        set input [expr {$amplitude * sin(2.0 * 3.14159265358979 * $nik::sets::tone_bin * $sample
            / $nik::sets::points)}]
        lappend counts [ideal_count $thetas $split $input]
    }
    return [nik::spectrum::harmonic_level $counts $nik::sets::tone_bin 3]
}

# trim one drawn set with an ideal ladder and check its reduction
puts "running sets_reduction_known"
set sets_work [file join $work sets_model]
file mkdir $sets_work
set ideal {}
for {set code 0} {$code < 16} {incr code} { lappend ideal [expr {5e-3 * $code}] }
set status [catch {nik::sets::run $sets_work 42e-3 1.0 $ideal 0.0 0.0 1} results]
if {$status} {
    record sets_reduction_known 0 "the run failed: $results"
} else {
    set result [lindex $results 0]
    set levels [work_file sets_model/zero.txt 0.0]
    set text [nik::bench::run_model [file join $sets_work nik_model] [list \
        +params=[file join $sets_work model_params.txt] +mode=dc +draw_set=0 +draw_sigma=42e-3 \
        +levels=$levels +count=1] [file join $sets_work thetas.txt]]
    set thetas [lmap {- - value} [regexp -all -inline -line {^theta (\d+) (\S+)$} $text] { set value }]
    set code [dict get $result code]
    set expected [expr {20.0 * log10([ideal_third $thetas 0.0 84e-3]
        / [ideal_third $thetas [lindex $ideal $code] 84e-3])}]
    set chosen [expr {min(15, max(0, round([dict get $result sigma] / 5e-3)))}]
    record sets_reduction_known [expr {[llength $thetas] == 64 && $code == $chosen && $code > 0
        && abs([dict get $result reduction] - $expected) < 0.01}] \
        "code $code (from the estimate $chosen), reduction [dict get $result reduction] dB, expected $expected dB"

    # the count's gain at the trimmed code: the slope through the ideal counts of the same levels
    set levels [nik::sets::gain_levels 42e-3]
    set counts [lmap level $levels { ideal_count $thetas [lindex $ideal $code] $level }]
    set expected [nik::sets::count_gain $levels $counts]
    record sets_gain_known [expr {abs([dict get $result gain] - $expected) < 1e-6 * $expected}] \
        "gain [dict get $result gain] counts/V at code $code, expected $expected"
}

# give no reduction when the split is zero at every code
puts "running sets_zero_split"
set status [catch {nik::sets::run $sets_work 42e-3 1.0 [lrepeat 16 0.0] 0.0 0.0 1} results]
record sets_zero_split [expr {!$status && [dict get [lindex $results 0] reduction] == 0.0}] \
    "gave [expr {$status ? $results : [dict get [lindex $results 0] reduction]}]"

# refuse a short, garbled or empty input
foreach {name arguments} [list \
        sets_short_split [list 42e-3 1.0 [lrepeat 15 0.0] 0.0 0.0 1] \
        sets_garbled_split [list 42e-3 1.0 [lreplace $ideal 3 3 abc] 0.0 0.0 1] \
        sets_zero_sigma [list 0.0 1.0 $ideal 0.0 0.0 1] \
        sets_no_sets [list 42e-3 1.0 $ideal 0.0 0.0 0]] {
    set status [catch {nik::sets::run $sets_work {*}$arguments} message]
    record $name $status "the run gave [string range $message 0 80]"
}

# take the medians and the codes in either order
set low [dict create sfdr 20.0 reduction 3.0 code 7 gain 300.0]
set middle [dict create sfdr 24.0 reduction 8.0 code 8 gain 450.0]
set high [dict create sfdr 30.0 reduction 12.0 code 9 gain 350.0]
set forward [nik::sets::summary [list $low $middle $high]]
set backward [nik::sets::summary [list $high $middle $low]]
record sets_summary [expr {[dict get $forward sfdr_db] == 24.0 && [dict get $forward hd3_reduction_db] == 8.0
    && [dict get $backward hd3_reduction_db] == 8.0 && [dict get $forward codes] eq {7 8 9}
    && [dict get $backward codes] eq {9 8 7}}] "gave $forward and $backward"
set gains {}
foreach summary [list $forward $backward] {
    lappend gains [dict get $summary gain_median] [dict get $summary gain_min] [dict get $summary gain_max]
}
record sets_summary_gain [expr {$gains eq {350.0 300.0 450.0 350.0 300.0 450.0}}] \
    "median, least and most gains in either order: $gains"
record sets_summary_no_gain [catch {nik::sets::summary [list $low [dict remove $middle gain]]}] \
    "a set without a gain was summed up"

# the count's gain: a straight line of known slope, in either order of the levels
set levels [nik::sets::gain_levels 40e-3]
set counts [lmap level $levels { expr {32.0 + 370.0 * $level} }]
set forward [nik::sets::count_gain $levels $counts]
set backward [nik::sets::count_gain [lreverse $levels] [lreverse $counts]]
record sets_count_gain [expr {abs($forward - 370.0) < 1e-9 && abs($backward - 370.0) < 1e-9
    && [lindex $levels 0] == -20e-3 && [lindex $levels end] == 20e-3 && [llength $levels] == 9}] \
    "gave $forward and $backward counts/V over $levels"
set falling [lmap level $levels { expr {32.0 - 185.0 * $level} }]
record sets_count_gain_sign [expr {abs([nik::sets::count_gain $levels $falling] + 185.0) < 1e-9}] \
    "a falling count gave [nik::sets::count_gain $levels $falling]"
foreach {name arguments} [list \
        sets_count_gain_short [list $levels [lrange $counts 1 end]] \
        sets_count_gain_garbled [list $levels [lreplace $counts 2 2 nan]] \
        sets_count_gain_one [list {0.0} {32.0}] \
        sets_count_gain_flat [list {0.01 0.01 0.01} {30.0 32.0 34.0}]] {
    record $name [catch {nik::sets::count_gain {*}$arguments} message] "gave $message"
}
record sets_summary_empty [catch {nik::sets::summary {}}] "no sets gave a summary"
record sets_summary_missing [catch {nik::sets::summary [list $low [dict remove $middle reduction]]}] \
    "a set without a reduction was summed up"
record sets_summary_garbled [catch {nik::sets::summary [list $low [dict replace $middle sfdr nan]]}] \
    "a set with an SFDR of nan was summed up"

# trim one set drawn as 128 thresholds with an ideal ladder, and check its reduction and window
# The window's counts are those of the ideal slices at the trimmed code for the same seeded
# noise, so the error follows from the 128 thresholds alone.
puts "running sets_128_reduction"
set status [catch {nik::sets::run $sets_work 42e-3 1.0 $ideal 0.0 0.0 1 -slices 128 -window 1} results]
if {$status} {
    record sets_128_reduction 0 "the run failed: $results"
} else {
    set result [lindex $results 0]
    set levels [work_file sets_model/zero.txt 0.0]
    set text [nik::bench::run_model [file join $sets_work nik_model128] [list \
        +params=[file join $sets_work model_params128.txt] +mode=dc +draw_set=0 +draw_sigma=42e-3 \
        +levels=$levels +count=1] [file join $sets_work thetas128.txt]]
    set thetas [lmap {- - value} [regexp -all -inline -line {^theta (\d+) (\S+)$} $text] { set value }]
    set code [dict get $result code]
    set split [lindex $ideal $code]
    set expected [expr {20.0 * log10([ideal_third $thetas 0.0 84e-3] / [ideal_third $thetas $split 84e-3])}]
    set chosen [expr {min(15, max(0, round([dict get $result sigma] / 5e-3)))}]
    record sets_128_reduction [expr {[llength $thetas] == 128 && $code == $chosen && $code > 0
        && abs([dict get $result reduction] - $expected) < 0.01}] \
        "code $code (from the estimate $chosen), reduction [dict get $result reduction] dB, expected $expected dB"

    set noise [nik::sets::window_noise 42e-3 0]
    set counts [lmap sample $noise { ideal_count $thetas $split $sample }]
    set window [nik::sets::window_error $counts $noise 128 [dict get $result sigma] $split]
    record sets_128_window [expr {abs([dict get $result window] - [dict get $window error_pct]) < 0.05
        && abs([dict get $result noise_rms] - 21e-3) < 1e-9}] \
        "window error [dict get $result window] %, expected [dict get $window error_pct] %"
    set count_gain [nik::sets::predicted_gain 128 [dict get $result sigma] $split]
    record sets_128_window_gain [expr {abs([dict get $result window_rms]
        - [dict get $window rms_counts] / $count_gain) < 1e-3 * [dict get $result window_rms]}] \
        "window rms [dict get $result window_rms] V, expected [expr {[dict get $window rms_counts] / $count_gain}] V"
}

# refuse a slice count that is no multiple of 64, and garbled options
foreach {name options} {
    sets_slices_96 {-slices 96}
    sets_slices_word {-slices many}
    sets_window_word {-slices 128 -window maybe}
    sets_option_unknown {-points 512}
    sets_option_unpaired {-slices}
} {
    set status [catch {nik::sets::run $sets_work 42e-3 1.0 $ideal 0.0 0.0 1 {*}$options} message]
    record $name $status "the run gave [string range $message 0 80]"
}
