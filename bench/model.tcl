#!/usr/bin/env tclsh
# Nikspread model: spectrum before and after trim

source [file join [file dirname [info script]] .. scripts nik_bench.tcl]
source [file join $nik::bench::root trim nik_trim.tcl]
source [file join $nik::bench::root model nik_spectrum.tcl]
namespace import nik::bench::say

# drawn sets, tone and trim counts
set sets 20
set points 1024
set tone_bin 205
set trim_cycles 16

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

if {[catch {nik::bench::environment} environment]} { fail $environment }
set directory [dict get $environment dir]
set vddd [dict get $environment vddd]

# search the thresholds at code zero, one cycle a step in one running transient
# The model takes only sigma and the set of thresholds, so a 6 mV resolution and each slice's
# previous decision carried into its next reading are accepted here, never in macro_dc.
say "threshold deck at code 0, [dict get $environment corner], seed [dict get $environment seed]"
if {[catch {nik::bench::thresholds $environment 0 6e-3 thresholds -running 1} search]} {
    fail "threshold search: $search"
}
set thresholds [dict get $search thresholds]
set sigma [nik::bench::sigma $thresholds]
say [format "%d steps in %d s, sigma %.2f mV" [dict get $search steps] [dict get $search seconds] \
    [expr {1e3 * $sigma}]]

# take the split at every code from the ladder's operating point
if {[catch {
    set deck [nik::bench::wrap_deck bench/nik_ladder_codes.sp [file join $directory ladder.sp] $environment]
    set log [open [file join $directory ladder.log] w]
    set session [nik::bench::open_session $deck $log -tiles 0 -save {vrp vrn}]
    set deltas {}
    for {set code 0} {$code < 16} {incr code} {
        for {set bit 0} {$bit < 4} {incr bit} {
            nik::thresholds::command $session "alter vsplit$bit dc = [expr {(($code >> $bit) & 1) * $vddd}]"
        }
        nik::thresholds::command $session op
        set values [nik::thresholds::point_values $session {vrp vrn}]
        lappend deltas [expr {[dict get $values vrp] - [dict get $values vrn]}]
    }
    nik::thresholds::close_session $session
    close $log
} message]} {
    fail "ladder: $message"
}

# take the gain ratio and the slice noise from one slice
if {[catch {
    set deck [nik::bench::wrap_deck bench/nik_slice_model.sp [file join $directory slice.sp] $environment]
    set slice [nik::bench::figures [nik::bench::run_batch $deck [file join $directory slice.log]]]
    set gain [nik::bench::figure $slice gain_ratio slice]
    set slice_noise [expr {1e-6 * [nik::bench::figure $slice slice_noise_uv slice]}]
} message]} {
    fail "slice: $message"
}

# take the common noise from the input network and the ladder
if {[catch {
    set deck [nik::bench::wrap_deck bench/noise.sp [file join $directory noise.sp] $environment]
    set noise [nik::bench::figures [nik::bench::run_batch $deck [file join $directory noise.log]]]
    set common_noise [expr {1e-6 * [nik::bench::figure $noise common_uv noise]}]
} message]} {
    fail "noise: $message"
}
if {$gain <= 0.5 || $gain >= 1.5} { fail "gain ratio $gain is not near one" }

# the model's measurement, as the tester's
proc model_code {code} {
    set ::code $code
}
proc model_settle {seconds} {
    if {$seconds < 1e-6} { error "the reference was given only $seconds s to settle" }
}
proc model_measure {draw levels} {
    global directory binary params sigma code trim_cycles
    set file [file join $directory trim_levels.txt]
    set channel [open $file w]
    puts $channel [join $levels \n]
    close $channel
    set text [nik::bench::run_model $binary [list +params=$params +mode=dc +code=$code \
        +draw_set=$draw +draw_sigma=$sigma +levels=$file +settle=1 +count=$trim_cycles] \
        [file join $directory trim_out.txt]]
    return [lindex [nik::bench::model_levels $text] 0]
}
proc model_tone {draw code amplitude} {
    global directory binary params sigma points tone_bin
    set text [nik::bench::run_model $binary [list +params=$params +mode=tone +code=$code \
        +draw_set=$draw +draw_sigma=$sigma +amplitude=$amplitude +points=$points +bin=$tone_bin] \
        [file join $directory tone_out.txt]]
    return [nik::bench::model_counts $text $points]
}

# trim each drawn set, then take the tone at code zero and at the trimmed code
# The tone is twice the sigma that the sets were drawn with, at both codes, so the trim's
# estimate only chooses the code.
if {[catch {nik::bench::compile_model $directory} binary]} { fail "model: $binary" }
set amplitude [expr {2.0 * $sigma}]
set sfdrs {}
set reductions {}
set codes {}
for {set draw 0} {$draw < $sets} {incr draw} {
    set params [file join $directory model_params.txt]
    nik::bench::write_params $params [lrepeat 64 0.0] [lrepeat 64 $gain] $deltas $slice_noise \
        $common_noise [expr {1000 + $draw}]
    if {[catch {
        set trim [nik::trim::run [list model_measure $draw] model_code model_settle]
        set trimmed [dict get $trim code]
        set before [model_tone $draw 0 $amplitude]
        set after [model_tone $draw $trimmed $amplitude]
        set sfdr [nik::spectrum::sfdr_db $after $tone_bin]
        set third_before [nik::spectrum::harmonic_level $before $tone_bin 3]
        set third_after [nik::spectrum::harmonic_level $after $tone_bin 3]
    } message]} {
        fail "set $draw: $message"
    }
    if {$third_before <= 0 || $third_after <= 0} { fail "set $draw: a third harmonic of zero" }

    # keep the first set's records for the datasheet
    if {$draw == 0} {
        foreach {name counts code} [list code_zero $before 0 trimmed $after $trimmed] {
            set channel [open [file join $directory tone_$name.txt] w]
            puts $channel "# model tone, set 0, code $code, amplitude [format %.4f $amplitude] V"
            puts $channel [join $counts \n]
            close $channel
        }
    }
    set reduction [expr {20.0 * log10($third_before / $third_after)}]
    lappend sfdrs $sfdr
    lappend reductions $reduction
    lappend codes $trimmed
    say [format "set %2d: sigma estimate %.1f mV, offset %.1f mV, code %d, SFDR %.1f dB, third harmonic %.3f to %.3f counts (%.1f dB)" \
        $draw [expr {1e3 * [dict get $trim sigma]}] [expr {1e3 * [dict get $trim offset]}] $trimmed \
        $sfdr $third_before $third_after $reduction]
}

# report
for {set slice 0} {$slice < 64} {incr slice} {
    puts [format "threshold_mv_%d = %.2f" $slice [expr {1e3 * [lindex $thresholds $slice]}]]
}
for {set code 0} {$code < 16} {incr code} {
    puts [format "delta_mv_%d = %.3f" $code [expr {1e3 * [lindex $deltas $code]}]]
}
puts "codes: [join $codes { }]"
puts [format "sigma_mv = %.2f" [expr {1e3 * $sigma}]]
puts [format "gain_ratio = %.4f" $gain]
puts [format "slice_noise_uv = %.1f" [expr {1e6 * $slice_noise}]]
puts [format "common_noise_uv = %.1f" [expr {1e6 * $common_noise}]]
puts "threshold_steps = [dict get $search steps]"
puts [format "sfdr_db = %.2f" [nik::bench::median $sfdrs]]
puts [format "hd3_reduction_db = %.2f" [nik::bench::median $reductions]]
