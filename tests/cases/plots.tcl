# Readers of the datasheet plots

source [file join $root doc plots.tcl]

# write a file into the work folder
proc plots_write {name lines} {
    return [work_file [file join plots $name] [join $lines \n]]
}

# lines of the DC bench log, levels, counts and model counts written with the highest index first
proc plots_level_lines {levels transistors model} {
    set lines [list "bench: macro deck at tt, seed 1"]
    for {set level 7} {$level >= 0} {incr level -1} {
        lappend lines "level_mv_$level = [lindex $levels $level]" "mean_count_$level = [lindex $transistors $level]"
    }
    lappend lines "min_rise_counts = 2.10" "unresolved = 0"
    for {set level 7} {$level >= 0} {incr level -1} { lappend lines "model_count_$level = [lindex $model $level]" }
    lappend lines "differs: level 3 (12.5 mV), slice 9, threshold 11.0 mV, high in 4 of 10 cycles on transistors and 6 in the model"
    return $lines
}

# threshold lines in a scrambled order
proc plots_threshold_lines {thresholds} {
    set lines [list "bench: threshold deck at code 0, tt, seed 1"]
    for {set step 0} {$step < 64} {incr step} {
        set slice [expr {(37 * $step) % 64}]
        lappend lines "threshold_mv_$slice = [lindex $thresholds $slice]"
    }
    lappend lines "sigma_mv = 30.44"
    return $lines
}

# a tone file with its header
proc plots_tone_lines {code counts} {
    concat [list "# model tone, set 0, code $code, amplitude 0.0609 V"] $counts
}

# whether two lists hold the same numbers in the same order
proc plots_same {found expected} {
    if {[llength $found] != [llength $expected]} { return 0 }
    foreach one $found other $expected {
        if {$one != $other} { return 0 }
    }
    return 1
}

# run a script that returns a list of name, found and expected, and compare each pair exactly
# The script runs in its own frame, to keep the globals of the other case files untouched.
proc plots_case {name script} {
    puts "running $name"
    if {[catch {apply [list {} $script]} pairs]} {
        record $name 0 "failed: $pairs"
        return
    }
    set problems {}
    foreach {item found expected} $pairs {
        if {![plots_same $found $expected]} { lappend problems "$item is '[string range $found 0 120]', expected '[string range $expected 0 120]'" }
    }
    record $name [expr {[llength $problems] == 0}] [join $problems {; }]
}

# check that a script fails with an error that names the fault
proc plots_refused {name script pattern} {
    puts "running $name"
    if {![catch {apply [list {} $script]} result]} {
        record $name 0 "returned '[string range $result 0 80]'"
        return
    }
    record $name [string match $pattern $result] "the error '$result' does not match '$pattern'"
}

set plots_levels {-120.50 -86.25 -51.75 -17.00 17.25 51.50 86.00 120.75}
set plots_transistors {2.10 4.70 11.30 23.40 40.20 53.90 59.60 62.80}
set plots_model {2.40 4.50 11.90 22.80 40.60 53.20 60.10 62.30}
set plots_thresholds {}
for {set plots_slice 0} {$plots_slice < 64} {incr plots_slice} {
    lappend plots_thresholds [format %.2f [expr {($plots_slice % 2 ? -1 : 1) * (3.25 * $plots_slice - 101.5)}]]
}
set plots_counts {}
for {set plots_sample 0} {$plots_sample < 1024} {incr plots_sample} {
    lappend plots_counts [expr {(37 * $plots_sample + 5) % 65}]
}

# read back every level, count and model count in index order
set plots_path [plots_write levels.log [plots_level_lines $plots_levels $plots_transistors $plots_model]]
plots_case plots_levels_known {
    set run [nik::plots::read_levels $::plots_path]
    list levels [dict get $run levels] $::plots_levels transistors [dict get $run transistors] $::plots_transistors \
        model [dict get $run model] $::plots_model
}

# read back 64 thresholds in slice order
set plots_path [plots_write thresholds.log [plots_threshold_lines $plots_thresholds]]
plots_case plots_thresholds_known {
    list thresholds [nik::plots::read_thresholds $::plots_path] $::plots_thresholds
}

# read back the code and 1024 counts of a tone
set plots_path [plots_write tone.txt [plots_tone_lines 11 $plots_counts]]
plots_case plots_tone_known {
    set tone [nik::plots::read_tone $::plots_path]
    list code [dict get $tone code] 11 counts [dict get $tone counts] $::plots_counts
}

# put even slices in group A and odd slices in group B
plots_case plots_groups {
    lassign [nik::plots::groups {10 -3 12 -5 14 -7}] first second
    list group_a $first {10 12 14} group_b $second {-3 -5 -7}
}

# give a tone of 20 counts 0 dB and a third harmonic of 2 counts -20 dB
# A factor of two in amplitude would be 6 dB off, and a swapped ratio would give +20 dB.
plots_case plots_relative_levels {
    set pi [expr {acos(-1.0)}]
    set record {}
    for {set sample 0} {$sample < 1024} {incr sample} {
        set phase [expr {2.0 * $pi * 205 * $sample / 1024}]
        lappend record [expr {32 + 20 * cos($phase + 0.4) + 2 * cos(3 * $phase + 1.3)}]
    }
    set relative [nik::plots::relative_levels [nik::spectrum::amplitudes $record] 205]
    list has_dc [dict exists $relative 0] 0 tone [format %.6f [dict get $relative 205]] 0.000000 \
        third [format %.6f [dict get $relative 409]] -20.000000
}

# take the largest difference whichever list is higher
plots_case plots_difference_above {
    list largest [nik::plots::largest_difference {10.0 20.0 30.0} {10.5 23.0 29.0}] 3.0
}
plots_case plots_difference_below {
    list largest [nik::plots::largest_difference {10.5 23.0 29.0} {10.0 20.0 30.0}] 3.0
}
plots_case plots_difference_first {
    list largest [nik::plots::largest_difference {14.0 20.0 30.0} {10.0 21.0 30.0}] 4.0
}

# take the sample sigma of known values
plots_case plots_sigma {
    list mean [nik::bench::mean {2 4 4 4 5 5 7 9}] 5.0 \
        sigma [format %.9f [nik::bench::sigma {2 4 4 4 5 5 7 9}]] [format %.9f [expr {sqrt(32.0 / 7)}]]
}

# skip a second DC sample that is absent
file mkdir [file join $work plots spec model tt_sample_1] [file join $work plots spec macro_dc tt_sample_1]
plots_write spec/macro_dc/tt_sample_1/command.log [concat \
    [plots_level_lines $plots_levels $plots_transistors $plots_model] \
    [lrange [plots_threshold_lines [lreverse $plots_thresholds]] 1 end]]
plots_write spec/model/tt_sample_1/command.log [plots_threshold_lines $plots_thresholds]
set plots_pi [expr {acos(-1.0)}]
foreach {plots_name plots_code plots_third} {code_zero 0 4 trimmed 5 1} {
    set plots_tone {}
    for {set plots_sample 0} {$plots_sample < 1024} {incr plots_sample} {
        set plots_phase [expr {2.0 * $plots_pi * 205 * $plots_sample / 1024}]
        lappend plots_tone [expr {round(32 + 24 * sin($plots_phase) + $plots_third * sin(3 * $plots_phase))}]
    }
    plots_write spec/model/tt_sample_1/tone_$plots_name.txt [plots_tone_lines $plots_code $plots_tone]
}
set plots_spec [file join $work plots spec]
plots_case plots_collect_one_sample {
    set data [nik::plots::collect $::plots_spec $::plots_spec]
    list samples [dict get $data samples] 1 \
        levels [dict get $data levels 1 levels] $::plots_levels \
        code_zero [dict get $data thresholds code_zero] $::plots_thresholds \
        split [dict get $data thresholds split] [lreverse $::plots_thresholds] \
        codes [list [dict get $data tones code_zero code] [dict get $data tones trimmed code]] {0 5} \
        third_bin [dict get $data third_bin] 409
}

# refuse a second DC sample whose folder holds no log
file mkdir [file join $plots_spec macro_dc tt_sample_2]
plots_refused plots_collect_partial_sample {nik::plots::collect $::plots_spec $::plots_spec} {*tt_sample_2/command.log is missing*}
file delete -force [file join $plots_spec macro_dc tt_sample_2]

# refuse a missing DC run or tone file
plots_refused plots_collect_missing_dc {nik::plots::collect $::plots_spec [file join $::work plots nothing]} \
    {*macro_dc/tt_sample_1/command.log is missing*}
file rename [file join $plots_spec model tt_sample_1 tone_trimmed.txt] [file join $plots_spec tone_trimmed.txt]
plots_refused plots_collect_missing_tone {nik::plots::collect $::plots_spec $::plots_spec} {*tone_trimmed.txt is missing*}
file rename [file join $plots_spec tone_trimmed.txt] [file join $plots_spec model tt_sample_1 tone_trimmed.txt]

# missing files
set plots_path [file join $work plots absent.log]
plots_refused plots_levels_missing_file {nik::plots::read_levels $::plots_path} {*absent.log is missing*}
plots_refused plots_thresholds_missing_file {nik::plots::read_thresholds $::plots_path} {*absent.log is missing*}
plots_refused plots_tone_missing_file {nik::plots::read_tone $::plots_path} {*absent.log is missing*}

# broken DC bench logs
set plots_lines [plots_level_lines $plots_levels $plots_transistors $plots_model]
foreach {plots_name plots_edit plots_pattern} {
    plots_levels_missing_level {lsearch -all -inline -not $plots_lines "level_mv_3 *"} {*has no level_mv_3}
    plots_levels_missing_first {lsearch -all -inline -not $plots_lines "model_count_0 *"} {*has no model_count_0}
    plots_levels_missing_last {lsearch -all -inline -not $plots_lines "mean_count_7 *"} {*has no mean_count_7}
    plots_levels_garbled {lmap line $plots_lines {regsub {^mean_count_2 = .*} $line {mean_count_2 = 11.3.0}}} {*mean_count_2 = '11.3.0', which is not a number}
    plots_levels_empty_value {lmap line $plots_lines {regsub {^level_mv_5 = .*} $line {level_mv_5 =}}} {*level_mv_5 = '', which is not a number}
    plots_levels_nan {lmap line $plots_lines {regsub {^model_count_4 = .*} $line {model_count_4 = nan}}} {*model_count_4 = 'nan', which is not a number}
    plots_levels_twice {concat $plots_lines {{mean_count_5 = 53.90}}} {*gives mean_count_5 2 times}
    plots_levels_ninth {concat $plots_lines {{level_mv_8 = 150.00}}} {*gives level_mv_8, but only 8 values*}
    plots_levels_empty_file {list} {*has no level_mv_0}
} {
    set plots_path [plots_write $plots_name.log [apply [list plots_lines $plots_edit] $plots_lines]]
    plots_refused $plots_name {nik::plots::read_levels $::plots_path} $plots_pattern
}

# broken threshold logs
set plots_lines [plots_threshold_lines $plots_thresholds]
foreach {plots_name plots_edit plots_pattern} {
    plots_thresholds_missing_last {lsearch -all -inline -not $plots_lines "threshold_mv_63 *"} {*has no threshold_mv_63}
    plots_thresholds_garbled {lmap line $plots_lines {regsub {^threshold_mv_17 = .*} $line {threshold_mv_17 = 12,5}}} {*threshold_mv_17 = '12,5', which is not a number}
    plots_thresholds_infinite {lmap line $plots_lines {regsub {^threshold_mv_40 = .*} $line {threshold_mv_40 = -Inf}}} {*threshold_mv_40 = '-Inf', which is not a number}
    plots_thresholds_extra {concat $plots_lines {{threshold_mv_64 = 3.00}}} {*gives threshold_mv_64, but only 64 values*}
} {
    set plots_path [plots_write $plots_name.log [apply [list plots_lines $plots_edit] $plots_lines]]
    plots_refused $plots_name {nik::plots::read_thresholds $::plots_path} $plots_pattern
}

# broken tone files
foreach {plots_name plots_lines plots_pattern} [list \
    plots_tone_one_short [plots_tone_lines 11 [lrange $plots_counts 0 end-1]] {*holds 1023 counts, not 1024} \
    plots_tone_one_long [plots_tone_lines 11 [concat $plots_counts 7]] {*holds 1025 counts, not 1024} \
    plots_tone_garbled [plots_tone_lines 11 [lreplace $plots_counts 99 99 3x]] {*line 101 is '3x', not a whole count*} \
    plots_tone_above [plots_tone_lines 11 [lreplace $plots_counts 500 500 65]] {*line 502 is '65', not a whole count*} \
    plots_tone_negative [plots_tone_lines 11 [lreplace $plots_counts 0 0 -1]] {*line 2 is '-1', not a whole count*} \
    plots_tone_blank_line [plots_tone_lines 11 [lreplace $plots_counts 300 300 {}]] {*line 302 is '', not a whole count*} \
    plots_tone_no_header $plots_counts {*does not begin with a # header line} \
    plots_tone_no_code [concat {{# model tone, set 0}} $plots_counts] {*names no code*} \
    plots_tone_empty {} {*does not begin with a # header line} \
] {
    set plots_path [plots_write $plots_name.txt $plots_lines]
    plots_refused $plots_name {nik::plots::read_tone $::plots_path} $plots_pattern
}

# refuse a tone record that holds no tone
plots_refused plots_relative_no_tone {nik::plots::relative_levels [nik::spectrum::amplitudes [lrepeat 1024 32]] 205} \
    {*bin 205 holds no tone*}

# run the script on folders without data and without arguments
# It must stop before gnuplot and write no picture.
foreach {plots_name plots_arguments plots_pattern} [list \
    plots_script_missing_data [list [file join $work plots nothing] [file join $work plots nothing] [file join $work plots out]] \
        {*tt_sample_1/command.log is missing*} \
    plots_script_usage {} {*usage:*} \
] {
    puts "running $plots_name"
    set plots_status [catch {exec tclsh [file join $root doc plots.tcl] {*}$plots_arguments 2>@1} plots_output]
    set plots_pictures [glob -nocomplain -directory [file join $work plots out] *.png]
    record $plots_name [expr {$plots_status && [string match $plots_pattern $plots_output] && [llength $plots_pictures] == 0}] \
        "exit status $plots_status, pictures '$plots_pictures', output: [string range $plots_output 0 200]"
}

# stand in for gnuplot, failing or warning on one picture
# The stand-in writes a few bytes for every other picture, so the script gets as far as the faulty one.
proc plots_fake_gnuplot {folder picture fault} {
    file mkdir $folder
    set path [file join $folder gnuplot]
    set channel [open $path w]
    puts $channel [string map [list @PICTURE@ $picture @FAULT@ $fault] {#!/usr/bin/env tclsh
if {[lindex $argv 0] eq "-e"} {
    puts "       pngcairo  png terminal based on cairo"
    exit 0
}
set channel [open [lindex $argv 0]]
regexp -line {^set output "(.*)"$} [read $channel] -> output
close $channel
if {[string match *@PICTURE@* $output]} {
    puts stderr "line 12: @FAULT@"
    if {"@FAULT@" ne "warning: Skipping data file with no valid points"} { exit 1 }
}
set channel [open $output w]
puts $channel picture
close $channel
}]
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

# leave no picture behind when gnuplot fails or warns on any one of them
foreach {plots_name plots_picture plots_fault plots_pattern} {
    plots_script_gnuplot_fails nik_thresholds {undefined variable: floor} {*gnuplot failed on nik_thresholds.png*undefined variable*}
    plots_script_gnuplot_warns nik_spectrum {warning: Skipping data file with no valid points} {*gnuplot warned on nik_spectrum.png*}
} {
    puts "running $plots_name"
    set plots_fake [plots_fake_gnuplot [file join $work plots $plots_name bin] $plots_picture $plots_fault]
    set plots_out [file join $work plots $plots_name out]
    set plots_status [catch {
        exec env PATH=$plots_fake:$env(PATH) tclsh [file join $root doc plots.tcl] $plots_spec $plots_spec $plots_out 2>@1
    } plots_output]
    set plots_pictures [glob -nocomplain -directory $plots_out *]
    record $plots_name [expr {$plots_status && [string match $plots_pattern $plots_output] && [llength $plots_pictures] == 0}] \
        "exit status $plots_status, files '$plots_pictures', output: [string range $plots_output end-200 end]"
}

# put all three pictures in place when gnuplot succeeds
puts "running plots_script_fake_gnuplot"
set plots_fake [plots_fake_gnuplot [file join $work plots fake_ok bin] none none]
set plots_out [file join $work plots fake_ok out]
set plots_status [catch {
    exec env PATH=$plots_fake:$env(PATH) tclsh [file join $root doc plots.tcl] $plots_spec $plots_spec $plots_out 2>@1
} plots_output]
set plots_pictures [lsort [lmap plots_file [glob -nocomplain -directory $plots_out *] {file tail $plots_file}]]
record plots_script_fake_gnuplot [expr {!$plots_status && $plots_pictures eq {nik_count_levels.png nik_spectrum.png nik_thresholds.png}}] \
    "exit status $plots_status, files '$plots_pictures', output: [string range $plots_output end-300 end]"
