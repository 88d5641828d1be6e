# Nikspread command bench helpers

namespace eval nik::bench {
    namespace export say
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $nik::bench::root scripts nik_thresholds.tcl]

proc nik::bench::say {text} {
    puts "bench: $text"
    flush stdout
}

# read the corner and the files that signoff hands to a command
proc nik::bench::environment {} {
    set result [dict create]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VDDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
        dict set result [string tolower [string range $name 8 end]] $::env($name)
    }
    foreach name {header netlist} {
        if {![file readable [dict get $result $name]]} { error "cannot read [dict get $result $name]" }
    }
    dict set result seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    return $result
}

# write a deck with the kit and the cells after its title
proc nik::bench::wrap_deck {source target environment {lines {}}} {
    variable root
    set channel [open [file join $root $source]]
    set text [read $channel]
    close $channel
    set rows [split $text \n]
    set title [lindex $rows 0]
    if {[string match {[*.]*} $title] || [string trim $title] eq ""} {
        error "$source does not begin with a title line"
    }
    set head [list $title ".include [dict get $environment header]" \
        ".include [dict get $environment netlist]"]
    # link each file under $ROOT into the run folder
    # ngspice lowercases the deck's text, quoted paths too, so a project path with capitals
    # would not be found. Each file gets a lowercase link beside the deck instead.
    set body [join [lrange $rows 1 end] \n]
    set links 0
    while {[regexp -indices {\$ROOT/([^\s"\]]+)} $body match path]} {
        set relative [string range $body {*}$path]
        set file [file join $root $relative]
        if {![file exists $file]} { error "$source names $relative, which does not exist" }
        set link [file join [file dirname $target] root_link_$links]
        file delete $link
        file link -symbolic $link $file
        set body [string replace $body {*}$match ./root_link_$links]
        incr links
    }
    set channel [open $target w]
    puts $channel [join [concat $head $lines [list $body]] \n]
    close $channel
    return $target
}

# run one deck in batch mode in its own folder
proc nik::bench::run_batch {deck log} {
    return [finish_batch [start_batch $deck $log]]
}

# start one deck in batch mode in its own folder, and go on
proc nik::bench::start_batch {deck log} {
    set log [file normalize $log]
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {open [list |ngspice -b [file tail $deck] > $log 2>@1] w} channel]
    cd $here
    if {$status} { error "cannot start ngspice on $deck: $channel" }
    return [dict create channel $channel deck $deck log $log]
}

# wait for a started deck and check its log
proc nik::bench::finish_batch {batch} {
    set deck [dict get $batch deck]
    set log [dict get $batch log]
    if {[catch {close [dict get $batch channel]} message]} {
        error "ngspice failed on $deck (see $log): $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^\s*Error:} $line] || [string match "*simulation(s) aborted*" $line]} {
            error "ngspice reported '[string trim $line]' in $log"
        }
    }
    return $text
}

# stop a started deck
proc nik::bench::stop_batch {batch} {
    set channel [dict get $batch channel]
    catch {exec kill {*}[pid $channel]}
    catch {close $channel}
}

# take name = number figures from a log
proc nik::bench::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc nik::bench::figure {figures name source} {
    if {![dict exists $figures $name]} { error "$source printed no $name" }
    return [dict get $figures $name]
}

# open an ngspice session in its deck's folder
# The pipe inherits the working folder, so files that the deck writes land beside it.
proc nik::bench::open_session {deck log args} {
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {nik::thresholds::open_session $deck -log $log {*}$args} session options]
    cd $here
    if {$status} {
        close $log
        return -options $options $session
    }
    return $session
}

# hold each slice's SR latch low in the threshold deck's operating point
# Both inputs of the NOR latch rest low in reset, so the operating point leaves every latch at
# its metastable point, where the latch and its line buffer conduct through: at ff_cold the 64
# slices draw 6.6 mA more than in the running macro and the supply sags 1.3 mV. A search of one
# cycle from that point found the thresholds 2.6 mV below those read at the third of three
# cycles at each level, the running macro's state. Holding q low and qb high in the
# transient's operating point and releasing them before the clock edge puts the thresholds
# 0.3 mV from those of the third cycle (q high would put them 1.0 mV above).
# A conductance of 10 mS to each rail does the holding, switched off between 20 and 30 ps by a
# 1 V control line, long before the clock edge at 100 ps. It replaced .ic, whose forced nodes
# made each step's operating point cost about 5 s more: at tt, seed 1, code 8, the 29 steps
# took 444 against 602 CPU seconds, 52 of the 64 thresholds came out the same and 12 moved by
# one search step or less (1 mV), a mean of -0.04 mV.
# The extracted tile is flat, so the latch of slice 0 is xc0_q inside it, or xc0.q in the
# schematic's comparator.
proc nik::bench::latch_states {netlist tiles supply} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -nocase {\n\.subckt\s+nik_tile\s[^\n]*\n(.*?)\n\.ends} "\n$text" -> body]} {
        error "$netlist holds no nik_tile"
    }
    if {[regexp {(^|\s)xc0_q(\s|$)} $body] && [regexp {(^|\s)xc0_qb(\s|$)} $body]} {
        set form {xt%d.xc%d_%s}
    } elseif {[regexp -nocase -line {^\s*xc0\s.*\snik_comparator\s*$} $body]} {
        set form {xt%d.xc%d.%s}
    } else {
        error "$netlist names no SR latch of slice 0 in nik_tile"
    }
    set lines [list "vhold_latch hold_latch 0 pwl(0 1 20p 1 30p 0)"]
    for {set tile 0} {$tile < $tiles} {incr tile} {
        for {set slice 0} {$slice < 4} {incr slice} {
            set q [format $form $tile $slice q]
            set qb [format $form $tile $slice qb]
            lappend lines "bhold_q_${tile}_$slice $q 0 i = 10m*v(hold_latch)*v($q)" \
                "bhold_qb_${tile}_$slice $qb 0 i = 10m*v(hold_latch)*(v($qb)-$supply)"
        }
    }
    return $lines
}

# search the 64 thresholds on the threshold deck
# Returns the thresholds and the split that the ladder gave at the operating point.
# A first session finds the operating point with every tile at the common mode, from gmin
# stepping, and reads every node. The search's session takes those voltages as nodesets, so the
# operating point at the start of each step's transient converges from them in a few direct
# iterations instead of gmin stepping from nothing: at tt, seed 1, code 8, three steps took 19.0
# to 24.1 s against 27.4 to 29.1 s side by side, with the same decisions (note "CI time on a
# slower machine").
proc nik::bench::thresholds {environment code resolution tag} {
    set directory [dict get $environment dir]
    set bits {}
    for {set bit 0} {$bit < 4} {incr bit} { lappend bits "split_b$bit=[expr {($code >> $bit) & 1}]" }
    set lines [concat [list ".param [join $bits { }]"] \
        [latch_states [dict get $environment netlist] 16 [dict get $environment vdd]]]

    # the operating point, and every node of it
    # The direct solution fails on the bistable latches, so this one goes to gmin stepping at once.
    set deck [wrap_deck bench/nik_thresholds.sp [file join $directory ${tag}_op.sp] $environment \
        [concat $lines [list ".option noopiter"]]]
    set log [open [file join $directory ${tag}_op.log] w]
    set session [open_session $deck $log -all 1]
    set status [catch {
        nik::thresholds::command $session op
        set values [nik::thresholds::point_values $session {vrp vrn vcm}]
        set nodes [nik::thresholds::node_voltages $session]
    } message options]
    nik::thresholds::close_session $session
    close $log
    if {$status} { return -options $options $message }
    set delta [expr {[dict get $values vrp] - [dict get $values vrn]}]
    set common [dict get $values vcm]

    # nodesets for every node that no voltage source to ground sets
    # KLU takes a nodeset only on a node with an element on its diagonal, which a node set
    # by a source alone lacks (the latch hold's control line).
    # The operating point's deck holds the bench deck and the command's lines as written.
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set sourced {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*v\S*\s+(\S+)\s+0\s} $line -> node]} { lappend sourced [string tolower $node] }
    }
    set nodeset_lines {}
    dict for {node value} $nodes {
        if {[string tolower $node] ni $sourced} { lappend nodeset_lines ".nodeset v($node)=$value" }
    }
    set nodeset_file [file join $directory ${tag}_nodesets.spice]
    set channel [open $nodeset_file w]
    puts $channel "* operating point of the threshold deck at code $code, every tile at the common mode"
    puts $channel [join $nodeset_lines \n]
    close $channel

    # the search
    set deck [wrap_deck bench/nik_thresholds.sp [file join $directory $tag.sp] $environment \
        [concat $lines [list ".include [file normalize $nodeset_file]"]]]
    set log [open [file join $directory $tag.log] w]
    set session [open_session $deck $log]
    set status [catch {
        set started [clock seconds]
        set result [nik::thresholds::search \
            [list nik::thresholds::measure $session $common] -resolution $resolution \
            -progress [list nik::bench::step_report $tag]]
        dict set result delta $delta
        dict set result common $common
        dict set result seconds [expr {[clock seconds] - $started}]
    } message options]
    nik::thresholds::close_session $session
    close $log
    if {$status} { return -options $options $message }
    return $result
}

proc nik::bench::step_report {tag step open} {
    say "$tag step $step, $open tiles open"
}

# statistics
proc nik::bench::mean {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    return [expr {$sum / [llength $values]}]
}

proc nik::bench::sigma {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $average) ** 2}] }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

proc nik::bench::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} { error "no values for a median" }
    set middle [expr {$count / 2}]
    if {$count % 2} { return [lindex $sorted $middle] }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# real-number model, 64 slices or a multiple, built by Verilator in the run's folder
# Verilator runs the model about ten times as fast as Icarus, with the same counts to the bit
# (note "CI time on a slower machine"); its build takes some 20 s of one core.
proc nik::bench::compile_model {directory {slices 64}} {
    variable root
    if {![string is integer -strict $slices] || $slices < 64 || $slices % 64} {
        error "the model takes a multiple of 64 slices, not '$slices'"
    }
    set name [expr {$slices == 64 ? "nik_model" : "nik_model$slices"}]
    set binary [file normalize [file join $directory $name]]
    file delete $binary
    if {[catch {exec verilator --binary --timing --build-jobs 1 --top-module nik_model_run \
            -GSLICES=$slices -Mdir [file join $directory ${name}_build] -o $binary \
            [file join $root model nik_model.sv] [file join $root model nik_model_run.sv] \
            [file join $root rtl nik_counter.sv] 2>@1} output]} {
        error "verilator failed: [string range $output end-1500 end]"
    }
    if {![file executable $binary]} { error "verilator built no $binary" }
    return $binary
}

# write one parameter file of the model
proc nik::bench::write_params {file thetas gains deltas slice_noise common_noise seed} {
    set channel [open $file w]
    set slice 0
    foreach theta $thetas gain $gains {
        puts $channel [format "theta %d %.9e" $slice $theta]
        puts $channel [format "gain %d %.9e" $slice $gain]
        incr slice
    }
    set code 0
    foreach delta $deltas {
        puts $channel [format "delta %d %.9e" $code $delta]
        incr code
    }
    puts $channel [format "slice_noise %.9e" $slice_noise]
    puts $channel [format "common_noise %.9e" $common_noise]
    puts $channel "seed $seed"
    close $channel
}

# run the model and read what it wrote
proc nik::bench::run_model {binary arguments out} {
    file delete $out
    if {[catch {exec $binary +verilator+quiet {*}$arguments +out=$out} message]} {
        error "the model failed: $message"
    }
    if {![file exists $out]} { error "the model wrote no $out" }
    set channel [open $out]
    set text [read $channel]
    close $channel
    return $text
}

# mean counts and high decisions of each level from a DC run of the model
proc nik::bench::model_levels {text} {
    set means {}
    set ones {}
    foreach line [split $text \n] {
        if {[regexp {^level (\d+) (\S+) (\S+)$} $line -> index level mean]} {
            lappend means $mean
        } elseif {[regexp {^ones (\d+) (.*)$} $line -> index values]} {
            lappend ones $values
        }
    }
    if {[llength $means] == 0 || [llength $means] != [llength $ones]} {
        error "the model's DC run holds [llength $means] levels and [llength $ones] decision rows"
    }
    return [list $means $ones]
}

# counts of a tone run of the model
proc nik::bench::model_counts {text points} {
    set counts {}
    foreach line [split $text \n] {
        if {[regexp {^count (\d+) (\d+)$} $line -> index count]} {
            if {$index != [llength $counts]} { error "tone count $index out of order" }
            lappend counts $count
        }
    }
    if {[llength $counts] != $points} { error "the model's tone run holds [llength $counts] counts, not $points" }
    return $counts
}
