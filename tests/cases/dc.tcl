# DC levels through the measurement script

set dc_arguments {--preamble 2 --levels 8 --settle 3 --count 10}
set dc_levels [synth::dc_levels 2 {-0.12 -0.0857 -0.0514 -0.0171 0.0171 0.0514 0.0857 0.12} 3 10]

# check a monotonic sweep with a known smallest rise
# Counted cycles start on an odd settle cycle, so five of ten read base + 1.
measure_case dc_monotonic dc $dc_arguments [dict create \
    counts [synth::dc_counts 2 {2 9 17 26 36 45 51 57} 3 10] levels $dc_levels] {
    mean_count_0 {2.5 0.01} mean_count_7 {57.5 0.01} min_rise_counts {6 0.01}
    level_mv_0 {-120 0.1} level_mv_7 {120 0.1} unresolved {0 0} count_mismatch {0 0}
    setup_margin_ns {2.7 0.005}
}

# check that swapped inputs give negative levels
measure_case dc_swapped_inputs dc $dc_arguments [dict create \
    counts [synth::dc_counts 2 {2 9 17 26 36 45 51 57} 3 10] levels $dc_levels swap_inputs 1] {
    level_mv_0 {120 0.1} level_mv_7 {-120 0.1}
}

# pick the worst dip in both orders
measure_case dc_dip_late_worse dc $dc_arguments [dict create \
    counts [synth::dc_counts 2 {2 9 8 26 36 45 43 57} 3 10] levels $dc_levels] {
    min_rise_counts {-2 0.01}
}
measure_case dc_dip_early_worse dc $dc_arguments [dict create \
    counts [synth::dc_counts 2 {2 9 7 26 36 45 44 57} 3 10] levels $dc_levels] {
    min_rise_counts {-2 0.01}
}

# count a comparator that fails to decide, once in a counted cycle
measure_case dc_undecided_comparator dc $dc_arguments [dict create \
    counts [synth::dc_counts 2 {2 9 17 26 36 45 51 57} 3 10] levels $dc_levels \
    both_low {{20 5}}] {
    unresolved {1 0} count_mismatch {0 0}
}

# count a decision line between levels at the counter edge
measure_case dc_decision_midway dc $dc_arguments [dict create \
    counts [synth::dc_counts 2 {2 9 17 26 36 45 51 57} 3 10] levels $dc_levels \
    mid_decision {{40 63} {44 0}}] {
    unresolved {2 0}
}

# ignore an undecided comparator during settling
measure_case dc_undecided_while_settling dc $dc_arguments [dict create \
    counts [synth::dc_counts 2 {2 9 17 26 36 45 51 57} 3 10] levels $dc_levels \
    both_low {{15 5}}] {
    unresolved {0 0}
}

# take the latest decision as the setup margin, in both orders
# Slice 9 rises at sample 20 and slice 36 falls at sample 60.
measure_case dc_late_decision_first dc $dc_arguments [dict create \
    counts [synth::dc_counts 2 {2 9 17 26 36 45 51 57} 3 10] levels $dc_levels \
    late {{20 9} 2.1e-9 {60 36} 1.1e-9}] {
    setup_margin_ns {1.2 0.005}
}
measure_case dc_late_decision_last dc $dc_arguments [dict create \
    counts [synth::dc_counts 2 {2 9 17 26 36 45 51 57} 3 10] levels $dc_levels \
    late {{20 9} 1.1e-9 {60 36} 2.1e-9}] {
    setup_margin_ns {1.2 0.005}
}

# find the setup margin when decisions move only after level steps
# Slice 5 rises at sample 15, the first settling cycle of the second level.
measure_case dc_steady_levels dc $dc_arguments [dict create \
    counts [synth::dc_steady_counts 2 {2 9 17 26 36 45 51 57} 3 10] levels $dc_levels] {
    mean_count_0 {2 0.01} mean_count_7 {57 0.01} min_rise_counts {6 0.01} setup_margin_ns {2.7 0.005}
}
measure_case dc_late_decision_while_settling dc $dc_arguments [dict create \
    counts [synth::dc_steady_counts 2 {2 9 17 26 36 45 51 57} 3 10] levels $dc_levels \
    late {{15 5} 2.0e-9}] {
    setup_margin_ns {1.3 0.005}
}

# catch a counter one cycle late
measure_case dc_counter_late dc $dc_arguments [dict create \
    counts [synth::dc_counts 2 {2 9 17 26 36 45 51 57} 3 10] levels $dc_levels count_delay 1] {
    count_mismatch {80 0}
}

# read the comparator outputs under the extracted tile's flat names
measure_case dc_extracted_names dc $dc_arguments [dict create \
    counts [synth::dc_counts 2 {2 9 17 26 36 45 51 57} 3 10] levels $dc_levels \
    both_low {{20 5}} extracted_names 1] {
    unresolved {1 0} min_rise_counts {6 0.01}
}

# write each slice's high decisions at each level
# Level 0 counts 2 in five cycles and 3 in the other five, so slices 0 and 1 are high in all ten
# and slice 2 in five. Level 7 counts 57 and 58 alike.
puts "running dc_decisions_file"
set dc_path [file join $work dc_decisions.txt]
synth::write $dc_path [dict create counts [synth::dc_counts 2 {2 9 17 26 36 45 51 57} 3 10] levels $dc_levels]
set dc_file [file join $work dc_decisions_out.txt]
set dc_status [catch {exec tclsh $script dc --file $dc_path {*}$dc_arguments --decisions $dc_file 2>@1} dc_output]
if {$dc_status} {
    record dc_decisions_file 0 "the script failed: $dc_output"
} else {
    set dc_channel [open $dc_file]
    set dc_rows [split [string trim [read $dc_channel]] \n]
    close $dc_channel
    set dc_first [lindex $dc_rows 0]
    set dc_last [lindex $dc_rows 7]
    record dc_decisions_file [expr {[llength $dc_rows] == 8
        && [lrange $dc_first 0 5] eq {ones 0 10 10 5 0} && [llength $dc_first] == 66
        && [lindex $dc_last 58] == 10 && [lindex $dc_last 59] == 5 && [lindex $dc_last 60] == 0}] \
        "wrote [llength $dc_rows] rows, first '[lrange $dc_first 0 6]'"
}

# refuse a decisions file that cannot be written
set dc_status [catch {exec tclsh $script dc --file $dc_path {*}$dc_arguments \
    --decisions [file join $work no_such_folder out.txt] 2>@1} dc_output]
record dc_decisions_unwritable $dc_status "the script exited 0 with an unwritable decisions file"
