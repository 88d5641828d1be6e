# Nikspread ladder split and drawn threshold sets

source [file join [file dirname [info script]] nik_bench.tcl]
source [file join $nik::bench::root trim nik_trim.tcl]
source [file join $nik::bench::root model nik_spectrum.tcl]

namespace eval nik::sets {
    variable count 20
    variable points 1024
    variable tone_bin 205
    variable trim_cycles 16
    variable codes 16
    variable trim_code 0
}

# take the split at every code from the ladder's operating point
proc nik::sets::ladder_deltas {environment} {
    variable codes
    set directory [dict get $environment dir]
    set vddd [dict get $environment vddd]
    set deck [nik::bench::wrap_deck bench/nik_ladder_codes.sp [file join $directory ladder.sp] $environment]
    set log [open [file join $directory ladder.log] w]
    set session [nik::bench::open_session $deck $log -tiles 0 -save {vrp vrn}]

    set status [catch {
        set deltas {}
        for {set code 0} {$code < $codes} {incr code} {
            for {set bit 0} {$bit < 4} {incr bit} {
                nik::thresholds::command $session "alter vsplit$bit dc = [expr {(($code >> $bit) & 1) * $vddd}]"
            }
            nik::thresholds::command $session op
            set values [nik::thresholds::point_values $session {vrp vrn}]
            lappend deltas [expr {[dict get $values vrp] - [dict get $values vrn]}]
        }
    } message options]
    nik::thresholds::close_session $session
    close $log
    if {$status} { return -options $options $message }
    return $deltas
}

# hold the code that the trim sets
proc nik::sets::set_code {code} {
    variable trim_code
    set trim_code $code
}

proc nik::sets::settle {seconds} {
    if {$seconds < 1e-6} { error "the reference was given only $seconds s to settle" }
}

# count each level on the model, as the tester does
proc nik::sets::measure {model draw levels} {
    variable trim_code
    variable trim_cycles
    set directory [dict get $model directory]
    set file [file join $directory trim_levels.txt]
    set channel [open $file w]
    puts $channel [join $levels \n]
    close $channel
    set text [nik::bench::run_model [dict get $model binary] [list +params=[dict get $model params] \
        +mode=dc +code=$trim_code +draw_set=$draw +draw_sigma=[dict get $model sigma] +levels=$file \
        +settle=1 +count=$trim_cycles] [file join $directory trim_out.txt]]
    return [lindex [nik::bench::model_levels $text] 0]
}

# take a coherent tone on the model
proc nik::sets::tone {model draw code amplitude} {
    variable points
    variable tone_bin
    set text [nik::bench::run_model [dict get $model binary] [list +params=[dict get $model params] \
        +mode=tone +code=$code +draw_set=$draw +draw_sigma=[dict get $model sigma] \
        +amplitude=$amplitude +points=$points +bin=$tone_bin] \
        [file join [dict get $model directory] tone_out.txt]]
    return [nik::bench::model_counts $text $points]
}

# trim each drawn set, then take the tone at code zero and at the trimmed code
# The tone is twice the sigma that the sets are drawn with, at both codes, so the trim's
# estimate only chooses the code. Returns one dictionary a set, with both tones' counts.
proc nik::sets::run {directory sigma gain deltas slice_noise common_noise {sets ""}} {
    variable count
    variable codes
    variable tone_bin
    if {$sets eq ""} { set sets $count }
    if {![string is integer -strict $sets] || $sets < 1} { error "cannot draw '$sets' sets" }
    if {[llength $deltas] != $codes} { error "[llength $deltas] splits for $codes codes" }
    foreach value [list $sigma $gain {*}$deltas $slice_noise $common_noise] {
        if {![nik::trim::finite $value]} { error "'$value' is not a number" }
    }
    if {$sigma <= 0} { error "cannot draw sets with a sigma of $sigma V" }

    if {[catch {nik::bench::compile_model $directory} binary]} { error "model: $binary" }
    set params [file join $directory model_params.txt]
    set model [dict create directory $directory binary $binary params $params sigma $sigma]
    set amplitude [expr {2.0 * $sigma}]
    set results {}
    for {set draw 0} {$draw < $sets} {incr draw} {
        nik::bench::write_params $params [lrepeat 64 0.0] [lrepeat 64 $gain] $deltas $slice_noise \
            $common_noise [expr {1000 + $draw}]
        if {[catch {
            set trim [nik::trim::run [list nik::sets::measure $model $draw] nik::sets::set_code \
                nik::sets::settle]
            set trimmed [dict get $trim code]
            set before [tone $model $draw 0 $amplitude]
            set after [tone $model $draw $trimmed $amplitude]
            set sfdr [nik::spectrum::sfdr_db $after $tone_bin]
            set third_before [nik::spectrum::harmonic_level $before $tone_bin 3]
            set third_after [nik::spectrum::harmonic_level $after $tone_bin 3]
            set_code $trimmed
            set levels [gain_levels $sigma]
            set count_gain [count_gain $levels [measure $model $draw $levels]]
        } message]} {
            error "set $draw: $message"
        }
        if {$third_before <= 0 || $third_after <= 0} { error "set $draw: a third harmonic of zero" }

        set reduction [expr {20.0 * log10($third_before / $third_after)}]
        lappend results [dict create sigma [dict get $trim sigma] offset [dict get $trim offset] \
            code $trimmed sfdr $sfdr third_before $third_before third_after $third_after \
            reduction $reduction before $before after $after gain $count_gain]
        nik::bench::say [format "set %2d: sigma estimate %.1f mV, offset %.1f mV, code %d, SFDR %.1f dB, third harmonic %.3f to %.3f counts (%.1f dB), gain %.3f counts/mV" \
            $draw [expr {1e3 * [dict get $trim sigma]}] [expr {1e3 * [dict get $trim offset]}] $trimmed \
            $sfdr $third_before $third_after $reduction [expr {1e-3 * $count_gain}]]
    }
    return $results
}

# input levels of the count's gain: nine, evenly from -sigma/2 to +sigma/2
proc nik::sets::gain_levels {sigma} {
    set levels {}
    for {set i -4} {$i <= 4} {incr i} {
        lappend levels [expr {$i * $sigma / 8.0}]
    }
    return $levels
}

# the count's gain in counts per volt: the least-squares slope of the mean count on the level
proc nik::sets::count_gain {levels counts} {
    if {[llength $levels] < 2 || [llength $levels] != [llength $counts]} {
        error "a gain needs two levels or more and a count for each: [llength $levels] levels, [llength $counts] counts"
    }
    foreach value [concat $levels $counts] {
        if {![nik::trim::finite $value]} { error "'$value' is not a number" }
    }
    set level_mean [nik::bench::mean $levels]
    set count_mean [nik::bench::mean $counts]
    set sxx 0.0
    set sxy 0.0
    foreach level $levels count $counts {
        set sxx [expr {$sxx + ($level - $level_mean) ** 2}]
        set sxy [expr {$sxy + ($level - $level_mean) * ($count - $count_mean)}]
    }
    if {$sxx <= 0} { error "the levels do not spread" }
    return [expr {$sxy / $sxx}]
}

# take the medians and the codes over the sets, and the count's gain with its spread
proc nik::sets::summary {results} {
    if {[llength $results] == 0} { error "no sets to sum up" }
    foreach key {sfdr reduction code gain} {
        set $key {}
        foreach result $results {
            if {![dict exists $result $key]} { error "a set holds no $key" }
            set value [dict get $result $key]
            if {![nik::trim::finite $value]} { error "a set's $key is '$value'" }
            lappend $key $value
        }
    }
    set gain [lsort -real $gain]
    return [dict create sfdr_db [nik::bench::median $sfdr] \
        hd3_reduction_db [nik::bench::median $reduction] codes $code \
        gain_median [nik::bench::median $gain] gain_min [lindex $gain 0] gain_max [lindex $gain end]]
}

# print the split of each code
proc nik::sets::print_deltas {deltas} {
    set code 0
    foreach delta $deltas {
        puts [format "delta_mv_%d = %.3f" $code [expr {1e3 * $delta}]]
        incr code
    }
}
