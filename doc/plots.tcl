#!/usr/bin/env tclsh
# Nikspread datasheet plots

namespace eval nik::plots {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner tt
    variable level_count 8
    variable slice_count 64
    variable split_code 8
    variable tone_points 1024
    variable tone_bin 205
    variable largest_count 64
}
source [file join $nik::plots::root model nik_spectrum.tcl]
source [file join $nik::plots::root scripts nik_bench.tcl]

proc nik::plots::say {text} {
    puts "plots: $text"
    flush stdout
}

# read a whole text file
proc nik::plots::read_text {path} {
    if {![file isfile $path]} { error "$path is missing" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# accept a plain decimal number only
# Tcl's own test would let NaN, Inf and hexadecimal through.
proc nik::plots::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# collect the "name = value" lines of a bench log
# Every name keeps all of its values, so that a figure printed twice can be refused.
proc nik::plots::read_figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $line -> name value]} {
            dict lappend figures $name [string trim $value]
        }
    }
    return $figures
}

# take one figure as a number
proc nik::plots::figure {figures name path} {
    if {![dict exists $figures $name]} { error "$path has no $name" }
    set values [dict get $figures $name]
    if {[llength $values] != 1} { error "$path gives $name [llength $values] times" }
    set value [lindex $values 0]
    if {![is_number $value]} { error "$path gives $name = '$value', which is not a number" }
    return $value
}

# take the figures NAME_0 up to NAME_(count - 1) in order
proc nik::plots::figure_series {figures name count path} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [figure $figures ${name}_$index $path]
    }
    if {[dict exists $figures ${name}_$count]} {
        error "$path gives ${name}_$count, but only $count values of $name are expected"
    }
    return $values
}

# read the levels and the counts of the whole-macro DC bench
proc nik::plots::read_levels {path} {
    variable level_count
    set figures [read_figures $path]
    dict create \
        levels [figure_series $figures level_mv $level_count $path] \
        transistors [figure_series $figures mean_count $level_count $path] \
        model [figure_series $figures model_count $level_count $path]
}

# read the slice thresholds in mV
proc nik::plots::read_thresholds {path} {
    variable slice_count
    figure_series [read_figures $path] threshold_mv $slice_count $path
}

# read a tone record of the model
# The first line is a header that names the code, then one count a line follows.
proc nik::plots::read_tone {path} {
    variable tone_points
    variable largest_count
    set lines [split [string trimright [read_text $path]] \n]
    set header [lindex $lines 0]
    if {![string match #* $header]} { error "$path does not begin with a # header line" }
    if {![regexp {\mcode\s+([0-9]+)\M} $header -> code]} { error "$path names no code in its header '$header'" }

    # check every count
    set counts {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set count [string trim $line]
        if {![string is digit -strict $count] || $count > $largest_count} {
            error "$path line $number is '$count', not a whole count from 0 to $largest_count"
        }
        lappend counts [scan $count %d]
    }
    if {[llength $counts] != $tone_points} {
        error "$path holds [llength $counts] counts, not $tone_points"
    }
    dict create code [scan $code %d] counts $counts
}

# split slice values into group A (even slices) and group B (odd slices)
proc nik::plots::groups {values} {
    set first {}
    set second {}
    set slice 0
    foreach value $values {
        if {$slice % 2 == 0} { lappend first $value } else { lappend second $value }
        incr slice
    }
    return [list $first $second]
}

# level of every bin from 1 to N/2 in dB relative to the tone
# An empty bin has no level in dB, so it is left out of the list.
proc nik::plots::relative_levels {amplitudes bin} {
    set fundamental [lindex $amplitudes $bin]
    if {![string is double -strict $fundamental] || $fundamental <= 0} { error "bin $bin holds no tone" }
    set result {}
    for {set index 1} {$index < [llength $amplitudes]} {incr index} {
        set amplitude [lindex $amplitudes $index]
        if {$amplitude > 0} { lappend result $index [expr {20.0 * log10($amplitude / $fundamental)}] }
    }
    return $result
}

# largest difference between two lists of the same length
proc nik::plots::largest_difference {first second} {
    if {[llength $first] != [llength $second]} { error "cannot compare [llength $first] values with [llength $second]" }
    set largest 0.0
    foreach one $first other $second { set largest [expr {max($largest, abs($one - $other))}] }
    return $largest
}

# corner and sample folder of a run
proc nik::plots::run_folder {spec bench sample} {
    variable corner
    file join $spec $bench ${corner}_sample_$sample
}

# gather every figure that the three plots need
# Sample 2 of the DC bench is optional, but a folder that exists must be complete.
proc nik::plots::collect {model_spec dc_spec} {
    variable tone_bin
    variable tone_points
    set data [dict create]

    # read the DC levels of each sample
    set samples {}
    foreach sample {1 2} {
        set folder [run_folder $dc_spec macro_dc $sample]
        if {$sample > 1 && ![file isdirectory $folder]} { continue }
        set path [file join $folder command.log]
        say "reading $path"
        dict set data levels $sample [read_levels $path]
        dict set data level_paths $sample $path
        lappend samples $sample
    }
    dict set data samples $samples

    # read the tone records and take their spectra
    set third [nik::spectrum::harmonic_bin $tone_bin 3 $tone_points]
    dict set data third_bin $third
    foreach name {code_zero trimmed} {
        set path [file join [run_folder $model_spec model 1] tone_$name.txt]
        say "reading $path"
        set tone [read_tone $path]
        set amplitudes [nik::spectrum::amplitudes [dict get $tone counts]]
        dict set tone amplitudes $amplitudes
        set relative [relative_levels $amplitudes $tone_bin]
        if {![dict exists $relative $third]} { error "$path has an empty third harmonic in bin $third" }
        dict set tone relative $relative
        dict set tone third_db [dict get $relative $third]
        dict set tone path $path
        dict set data tones $name $tone
    }

    # read the thresholds at code zero and at the split code
    foreach {key spec bench} [list code_zero $model_spec model split $dc_spec macro_dc] {
        set path [file join [run_folder $spec $bench 1] command.log]
        say "reading $path"
        dict set data thresholds $key [read_thresholds $path]
        dict set data threshold_paths $key $path
    }
    return $data
}

# choose the PNG terminal
proc nik::plots::terminal {} {
    if {[auto_execok gnuplot] eq ""} { error "gnuplot is not installed" }
    if {[catch {exec gnuplot -e "set terminal" 2>@1} terminals]} { error "gnuplot failed: $terminals" }
    if {[regexp -line {^\s*pngcairo\s} $terminals]} {
        return {pngcairo size 640,400 font "Sans,10" linewidth 1.2}
    }
    return {png size 640,400 font "Sans,10"}
}

# a gnuplot data block
proc nik::plots::block {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows { append text [join $row " "] \n }
    append text "EOD\n"
}

# run gnuplot on a script that draws into one PNG
# The picture goes under a temporary name, which main renames once every picture is drawn.
# A warning counts as a failure, because gnuplot warns and goes on when it drops a series.
proc nik::plots::draw {terminal path script} {
    set partial [partial_name $path]
    set channel [file tempfile script_path plots.gp]
    puts $channel "set terminal $terminal"
    puts $channel "set output \"$partial\""
    puts $channel $script
    puts $channel "unset output"
    close $channel
    set status [catch {exec gnuplot $script_path 2>@1} output]
    file delete $script_path
    if {$status} { error "gnuplot failed on [file tail $path]: [string trim $output]" }
    if {[string trim $output] ne ""} { error "gnuplot warned on [file tail $path]: [string trim $output]" }
    if {![file isfile $partial] || [file size $partial] == 0} { error "gnuplot wrote no picture for [file tail $path]" }
    say "drew [file tail $path] ([file size $partial] bytes)"
}

proc nik::plots::partial_name {path} {
    return $path.partial.png
}

# mean count against the DC level
proc nik::plots::plot_levels {terminal path data} {
    variable corner
    variable level_count
    variable split_code
    variable largest_count
    set script {}
    set plots {}
    set colours {1 #1f5fa8 2 #c8501e}
    foreach sample [dict get $data samples] {
        set run [dict get $data levels $sample]
        set rows {}
        foreach level [dict get $run levels] transistors [dict get $run transistors] model [dict get $run model] {
            lappend rows [list $level $transistors $model]
        }
        append script [block levels$sample $rows]
        set colour [dict get $colours $sample]
        lappend plots "\$levels$sample using 1:2 with linespoints pointtype 7 pointsize 1.1 linecolor rgb \"$colour\" title \"transistors, sample $sample\""
        lappend plots "\$levels$sample using 1:3 with points pointtype 6 pointsize 2.0 linecolor rgb \"$colour\" title \"model, sample $sample\""
    }
    append script [subst {
set xlabel "differential input level (mV)"
set ylabel "mean count"
set yrange \[-2:[expr {$largest_count + 2}]\]
set ytics 0, 8, $largest_count
set xtics nomirror
set grid linecolor rgb "#d8d8d8"
set key top left box opaque Left reverse samplen 2
}]
    append script "plot [join $plots ", \\\n    "]\n"
    draw $terminal $path $script

    # report the caption data
    set samples [dict get $data samples]
    say "  whole-macro DC bench (macro_dc), corner $corner, sample[expr {[llength $samples] > 1 ? "s" : ""}] [join $samples { and }], split code $split_code"
    say "  transistors are the macro deck in ngspice (mean_count), and the model runs at the same levels (model_count)"
    foreach sample $samples {
        set run [dict get $data levels $sample]
        set largest [largest_difference [dict get $run transistors] [dict get $run model]]
        set levels [dict get $run levels]
        say [format "  sample %d: %d levels from %.1f to %.1f mV, largest model difference %.2f counts (%s)" \
            $sample $level_count [lindex $levels 0] [lindex $levels end] $largest [dict get $data level_paths $sample]]
    }
}

# spectrum of the tone before and after trim
proc nik::plots::plot_spectrum {terminal path data} {
    variable corner
    variable tone_bin
    variable tone_points
    set third [dict get $data third_bin]
    set script {}
    set lowest 0.0
    foreach name {code_zero trimmed} {
        set tone [dict get $data tones $name]
        set rows {}
        foreach {bin level} [dict get $tone relative] {
            lappend rows [list $bin [format %.3f $level]]
            set lowest [expr {min($lowest, $level)}]
        }
        append script [block $name $rows]
    }
    set zero [dict get $data tones code_zero]
    set trimmed [dict get $data tones trimmed]
    set floor [expr {20 * floor($lowest / 20.0)}]
    set top [expr {max([dict get $zero third_db], [dict get $trimmed third_db])}]
    append script [subst {
set xlabel "bin of the $tone_points-point record"
set ylabel "level (dB relative to the tone)"
set xrange \[0:[expr {$tone_points / 2}]\]
set yrange \[$floor:10\]
set xtics 0, 64
set mxtics 2
set grid linecolor rgb "#d8d8d8"
set key bottom left box opaque Left reverse samplen 2
set arrow 1 from $third, graph 0.93 to $third, [expr {$top + 3}] linecolor rgb "#303030" filled size screen 0.012, 20
set label 1 "3rd harmonic, bin $third" at $third, graph 0.96 center
set label 2 "tone, bin $tone_bin" at [expr {$tone_bin + 10}], -3 left
plot \$code_zero with lines linewidth 2.0 linecolor rgb "#f0a070" title "code 0", \\
    \$trimmed with lines linewidth 1.0 linecolor rgb "#1f5fa8" title "code [dict get $trimmed code], trimmed"
}]
    draw $terminal $path $script

    # report the caption data
    say "  model tone, drawn set 0, corner $corner, sample 1, $tone_points points, tone in bin $tone_bin"
    foreach tone [list $zero $trimmed] {
        set amplitudes [dict get $tone amplitudes]
        say [format "  code %d: tone %.2f counts, 3rd harmonic %.3f counts (%.1f dB) (%s)" [dict get $tone code] \
            [lindex $amplitudes $tone_bin] [lindex $amplitudes $third] [dict get $tone third_db] [dict get $tone path]]
    }
}

# sorted thresholds of each group at code zero and at the split code
proc nik::plots::plot_thresholds {terminal path data} {
    variable corner
    variable split_code
    set script {}
    foreach key {code_zero split} {
        set thresholds [dict get $data thresholds $key]
        foreach group {A B} values [groups $thresholds] {
            set rows {}
            set rank 0
            foreach value [lsort -real $values] { lappend rows [list [incr rank] $value] }
            append script [block $key$group $rows]
            set means($key$group) [nik::bench::mean $values]
        }
        set sigmas($key) [nik::bench::sigma $thresholds]
    }
    append script [subst {
set xlabel "rank within the group"
set ylabel "threshold (mV)"
set xrange \[0:33\]
set xtics 0, 4, 32
set offsets 0, 0, graph 0.05, graph 0.05
set grid linecolor rgb "#d8d8d8"
set key top left box opaque Left reverse samplen 2
plot \$code_zeroA with linespoints pointtype 6 pointsize 0.8 linecolor rgb "#7fa6d0" title "code 0, group A", \\
    \$code_zeroB with linespoints pointtype 8 pointsize 0.8 linecolor rgb "#e0a080" title "code 0, group B", \\
    \$splitA with linespoints pointtype 7 pointsize 0.8 linecolor rgb "#1f5fa8" title "code $split_code, group A", \\
    \$splitB with linespoints pointtype 9 pointsize 0.8 linecolor rgb "#c8501e" title "code $split_code, group B"
}]
    draw $terminal $path $script

    # report the caption data
    say "  slice thresholds on transistors (threshold deck), corner $corner, sample 1, group A on even slices"
    say [format "  code 0 from the model bench: sigma %.2f mV, group means %.2f and %.2f mV (%s)" \
        $sigmas(code_zero) $means(code_zeroA) $means(code_zeroB) [dict get $data threshold_paths code_zero]]
    say [format "  code %d from the macro_dc bench: group means %.2f and %.2f mV, %.2f mV apart (%s)" \
        $split_code $means(splitA) $means(splitB) [expr {$means(splitA) - $means(splitB)}] \
        [dict get $data threshold_paths split]]
}

proc nik::plots::main {arguments} {
    switch [llength $arguments] {
        1 { lassign $arguments model_spec; set dc_spec $model_spec; set out doc }
        2 { lassign $arguments model_spec dc_spec; set out doc }
        3 { lassign $arguments model_spec dc_spec out }
        default { error "usage: tclsh doc/plots.tcl MODEL_SPEC_DIR ?DC_SPEC_DIR? ?OUT_DIR?" }
    }

    # read everything before the first picture is drawn
    set data [collect $model_spec $dc_spec]
    set terminal [terminal]
    say "gnuplot terminal [lindex $terminal 0]"
    file mkdir $out

    # draw all three, then put them in place together
    set names {nik_count_levels.png nik_spectrum.png nik_thresholds.png}
    set status [catch {
        plot_levels $terminal [file join $out nik_count_levels.png] $data
        plot_spectrum $terminal [file join $out nik_spectrum.png] $data
        plot_thresholds $terminal [file join $out nik_thresholds.png] $data
    } message]
    foreach name $names {
        set path [file join $out $name]
        if {$status} {
            file delete [partial_name $path]
        } else {
            file rename -force [partial_name $path] $path
            say "wrote $path"
        }
    }
    if {$status} { error $message }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {nik::plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
