# Model and the command benches' own measures

source [file join $root scripts nik_bench.tcl]

# take the median of odd and even counts, in either order
set odd [nik::bench::median {9 1 5}]
set even [nik::bench::median {10 2 8 4}]
set reversed [nik::bench::median {4 8 2 10}]
record model_median [expr {$odd == 5 && $even == 6 && $reversed == 6}] "gave $odd, $even and $reversed"
record model_median_empty [catch {nik::bench::median {}}] "an empty list gave a median"

# take the sample sigma of a known set
set sigma [nik::bench::sigma {1 2 3 4 5}]
record model_sigma [expr {abs($sigma - sqrt(2.5)) < 1e-12}] "gave $sigma"

# read figures and refuse a missing one
set figures [nik::bench::figures "noise.\ngain_ratio = 0.98\nslice_noise_uv = 900.5\nnote: x = y\n"]
record model_figures [expr {[dict get $figures gain_ratio] == 0.98 && [dict get $figures slice_noise_uv] == 900.5
    && ![dict exists $figures x]}] "read $figures"
record model_figure_missing [catch {nik::bench::figure $figures common_uv noise}] "a missing figure was read"

# read the model's DC and tone records, and refuse short ones
set text "theta 0 1e-3\nlevel 0 -1.2e-01 0.0000\nones 0 [lrepeat 64 0]\nlevel 1 1.2e-01 63.5000\nones 1 [lrepeat 64 10]\n"
lassign [nik::bench::model_levels $text] means ones
record model_levels_read [expr {$means eq {0.0000 63.5000} && [llength [lindex $ones 1]] == 64}] "read $means"
record model_levels_short [catch {nik::bench::model_levels "level 0 0 1.0\n"}] "a level without decisions was read"
set tone {}
for {set index 0} {$index < 8} {incr index} { append tone "count $index [expr {30 + $index}]\n" }
record model_counts_read [expr {[nik::bench::model_counts $tone 8] eq {30 31 32 33 34 35 36 37}}] "misread the tone"
record model_counts_short [catch {nik::bench::model_counts $tone 9}] "a short tone was read"
record model_counts_order [catch {nik::bench::model_counts "count 1 3\ncount 0 4\n" 2}] "counts out of order were read"

# run the model on thresholds and a split of known effect
# Thresholds at -31.5 to +31.5 mV in 1 mV steps give one count a millivolt at code zero.
# At code 4 with delta 20 mV, group A (even slices) moves up and group B down by 20 mV, so at
# 0 V the count is the number of slices whose shifted threshold lies below zero.
puts "running model_dc_known"
set model_work [file join $work model]
file mkdir $model_work
set binary [nik::bench::compile_model $model_work]
set thetas {}
set deltas {}
for {set slice 0} {$slice < 64} {incr slice} { lappend thetas [expr {($slice - 31.5) * 1e-3}] }
for {set code 0} {$code < 16} {incr code} { lappend deltas [expr {$code * 5e-3}] }
set params [file join $model_work params.txt]
nik::bench::write_params $params $thetas [lrepeat 64 1.0] $deltas 0.0 0.0 1
set levels [file join $model_work levels.txt]
set channel [open $levels w]
puts $channel "-0.0100\n0.0\n0.0205"
close $channel
set expected_split 0
for {set slice 0} {$slice < 64} {incr slice} {
    set sign [expr {$slice % 2 == 0 ? 1 : -1}]
    if {[lindex $thetas $slice] + $sign * 0.020 < 0} { incr expected_split }
}
foreach {name code expected} [list model_dc_known 0 {22.0000 32.0000 52.0000} \
        model_dc_split 4 [list [format %.4f [expr {double($expected_split) - 10}]] \
        [format %.4f $expected_split] {}]] {
    set text [nik::bench::run_model $binary [list +params=$params +mode=dc +code=$code \
        +levels=$levels +settle=1 +count=4] [file join $model_work dc.txt]]
    set means [lindex [nik::bench::model_levels $text] 0]
    if {$code == 0} {
        record $name [expr {$means eq $expected}] "gave $means, expected $expected"
    } else {
        record $name [expr {[lindex $means 1] == [lindex $expected 1]}] \
            "gave [lindex $means 1] at 0 V, expected [lindex $expected 1]"
    }
}

# catch a split applied with the group signs swapped
# With thresholds at 0 for group A and 0 for group B and a split of 20 mV, a level of 10 mV
# lies above group B's shifted threshold (-20 mV) and below group A's (+20 mV): 32 counts.
set flat [file join $model_work flat.txt]
nik::bench::write_params $flat [lrepeat 64 0.0] [lrepeat 64 1.0] $deltas 0.0 0.0 1
set channel [open $levels w]
puts $channel "0.010"
close $channel
set text [nik::bench::run_model $binary [list +params=$flat +mode=dc +code=4 +levels=$levels \
    +settle=1 +count=4] [file join $model_work dc.txt]]
lassign [nik::bench::model_levels $text] means ones
set groups [lindex $ones 0]
record model_group_signs [expr {[lindex $means 0] == 32 && [lindex $groups 0] == 0 && [lindex $groups 1] == 4}] \
    "gave $means, slice 0 high [lindex $groups 0] and slice 1 high [lindex $groups 1] of 4"

# follow a tone with the count's latency
# A full-scale square tone of 4 points alternates between 64 and 0 in step with the input.
set text [nik::bench::run_model $binary [list +params=$params +mode=tone +code=0 +amplitude=0.2 \
    +points=8 +bin=2] [file join $model_work tone.txt]]
set counts [nik::bench::model_counts $text 8]
record model_tone_latency [expr {$counts eq {32 64 32 0 32 64 32 0}}] "gave $counts"

# refuse a garbled or unknown parameter line
foreach {name line} {model_params_garbled "theta 3 abc" model_params_unknown "offset 3 1e-3"} {
    set bad [file join $model_work $name.txt]
    set channel [open $bad w]
    puts $channel $line
    close $channel
    set status [catch {nik::bench::run_model $binary [list +params=$bad +mode=dc +levels=$levels] \
        [file join $model_work bad.txt]} message]
    record $name $status "the model read '$line'"
}

# link a project file named in a deck under a lowercase name
# ngspice lowercases the deck, so a link beside it must stand in for a path with capitals.
set link_work [file join $work Model_Links]
file mkdir $link_work
set link_deck [file join $link_work source.sp]
set channel [open $link_deck w]
puts $channel "Stand-in title\n.model counter d_cosim sim_args=\[\"\$ROOT/rtl/nik_counter.sv\"\]\n.end"
close $channel
set link_environment [dict create header /dev/null netlist /dev/null]
set saved_root $nik::bench::root
set nik::bench::root $root
set status [catch {
    nik::bench::wrap_deck $link_deck [file join $link_work wrapped.sp] $link_environment
    set channel [open [file join $link_work wrapped.sp]]
    set wrapped [read $channel]
    close $channel
} message]
record model_wrap_link [expr {!$status && [string match {*sim_args=\["./root_link_0"\]*} $wrapped]
    && [file normalize [file readlink [file join $link_work root_link_0]]] eq [file normalize [file join $root rtl nik_counter.sv]]}] \
    "wrapped deck: [expr {$status ? $message : $wrapped}]"

# refuse a deck that names a project file that is missing
set channel [open $link_deck w]
puts $channel "Stand-in title\n.include \$ROOT/no/such.spice\n.end"
close $channel
set status [catch {nik::bench::wrap_deck $link_deck \
    [file join $link_work wrapped.sp] $link_environment} message]
record model_wrap_missing $status "a missing project file was linked"
set nik::bench::root $saved_root

# follow a recorded input in the model's wave mode, in step with the input
# Thresholds at -31.5 to +31.5 mV in 1 mV steps give 22, 32 and 52 counts at -10, 0 and
# 20.5 mV, and the ends of the range give 64 and 0.
puts "running model_wave_known"
set wave [file join $model_work wave.txt]
set channel [open $wave w]
puts $channel "-0.0100\n0.0\n0.0205\n0.2\n-0.2"
close $channel
set status [catch {
    set counts [nik::bench::model_counts [nik::bench::run_model $binary [list +params=$params +mode=wave \
        +code=0 +wave=$wave] [file join $model_work wave_out.txt]] 5]
} message]
record model_wave_known [expr {!$status && $counts eq {22 32 52 64 0}}] \
    "gave [expr {$status ? $message : $counts}], expected 22 32 52 64 0"

# refuse a garbled, empty or missing recording
foreach {name text} {model_wave_garbled "0.01\nabc\n0.02" model_wave_empty ""} {
    set bad [file join $model_work $name.txt]
    set channel [open $bad w]
    puts -nonewline $channel $text
    close $channel
    set status [catch {nik::bench::run_model $binary [list +params=$params +mode=wave +wave=$bad] \
        [file join $model_work bad.txt]} message]
    record $name $status "the model read '$text'"
}
record model_wave_missing [catch {nik::bench::run_model $binary [list +params=$params +mode=wave \
    +wave=[file join $model_work no_such_wave.txt]] [file join $model_work bad.txt]}] "a missing recording was read"

# count 128 slices through two counters
# Thresholds at -63.5 to +63.5 mV give 54, 64 and 84 counts at -10, 0 and 20.5 mV. The full
# count of 128 needs the eighth bit, so a count cut to seven bits reads 0 there.
puts "running model_128_wave"
if {[catch {nik::bench::compile_model $model_work 128} binary128]} {
    record model_128_compile 0 "the 128-slice model failed to compile: $binary128"
} else {
    record model_128_compile [string match *nik_model128 $binary128] "compiled $binary128"
    set thetas128 {}
    for {set slice 0} {$slice < 128} {incr slice} { lappend thetas128 [expr {($slice - 63.5) * 1e-3}] }
    set params128 [file join $model_work params128.txt]
    nik::bench::write_params $params128 $thetas128 [lrepeat 128 1.0] $deltas 0.0 0.0 1
    set status [catch {
        set counts [nik::bench::model_counts [nik::bench::run_model $binary128 [list +params=$params128 \
            +mode=wave +code=0 +wave=$wave] [file join $model_work wave_out.txt]] 5]
    } message]
    record model_128_wave [expr {!$status && $counts eq {54 64 84 128 0}}] \
        "gave [expr {$status ? $message : $counts}], expected 54 64 84 128 0"

    # group signs in the upper half of the slices
    # All thresholds at 0 and a split of 20 mV put a level of 10 mV above group B only: 64 counts,
    # with slice 64 (group A) never high and slice 65 (group B) always.
    set flat128 [file join $model_work flat128.txt]
    nik::bench::write_params $flat128 [lrepeat 128 0.0] [lrepeat 128 1.0] $deltas 0.0 0.0 1
    set channel [open $levels w]
    puts $channel "0.010"
    close $channel
    set status [catch {
        lassign [nik::bench::model_levels [nik::bench::run_model $binary128 [list +params=$flat128 +mode=dc \
            +code=4 +levels=$levels +settle=1 +count=4] [file join $model_work dc.txt]]] means ones
    } message]
    set groups [expr {$status ? {} : [lindex $ones 0]}]
    record model_128_group_signs [expr {!$status && [lindex $means 0] == 64 && [llength $groups] == 128
        && [lindex $groups 64] == 0 && [lindex $groups 65] == 4 && [lindex $groups 127] == 4}] \
        "gave [expr {$status ? $message : "$means, slices 64, 65 and 127 high [lindex $groups 64], [lindex $groups 65] and [lindex $groups 127] of 4"}]"

    # the drawn 128 thresholds begin with the 64 of the same set
    set channel [open $levels w]
    puts $channel "0.0"
    close $channel
    set status [catch {
        set draw64 [nik::bench::run_model $binary [list +params=$params +mode=dc +draw_set=3 +draw_sigma=42e-3 \
            +levels=$levels +count=1] [file join $model_work draw64.txt]]
        set draw128 [nik::bench::run_model $binary128 [list +params=$params128 +mode=dc +draw_set=3 \
            +draw_sigma=42e-3 +levels=$levels +count=1] [file join $model_work draw128.txt]]
    } message]
    if {$status} {
        record model_128_draw 0 "the draws failed: $message"
    } else {
        set thetas64 [lmap {- - value} [regexp -all -inline -line {^theta (\d+) (\S+)$} $draw64] { set value }]
        set drawn128 [lmap {- - value} [regexp -all -inline -line {^theta (\d+) (\S+)$} $draw128] { set value }]
        record model_128_draw [expr {[llength $thetas64] == 64 && [llength $drawn128] == 128
            && [lrange $drawn128 0 63] eq $thetas64 && [lrange $drawn128 64 end] ne $thetas64}] \
            "slices 0 to 3 drew [lrange $thetas64 0 3] at 64 and [lrange $drawn128 0 3] at 128"
    }

    # refuse a slice beyond the last
    set bad [file join $model_work beyond128.txt]
    set channel [open $bad w]
    puts $channel "theta 128 0.0"
    close $channel
    record model_128_params_beyond [catch {nik::bench::run_model $binary128 [list +params=$bad +mode=dc \
        +levels=$levels] [file join $model_work bad.txt]}] "the model read slice 128"
}
record model_compile_96 [catch {nik::bench::compile_model $model_work 96}] "a model of 96 slices was compiled"
