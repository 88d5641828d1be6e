# Decks run beside each other in batch mode

source [file join $root scripts nik_bench.tcl]

# write a deck that prints one figure after a short transient
proc batch_deck {name value} {
    return [work_file batch/$name.sp [join [list \
        "batch $name" \
        "v1 a 0 pulse(0 1 0 1n 1n 5n 10n)" \
        "r1 a b 1k" \
        "c1 b 0 1p" \
        ".control" \
        "tran 10p 200n" \
        "let figure = $value" \
        "print figure" \
        ".endc" \
        ".end"] \n]]
}

# run two decks at once and finish them in either order
puts "running batch_two_decks"
set first [nik::bench::start_batch [batch_deck first 3.5] [file join $work batch first.log]]
set second [nik::bench::start_batch [batch_deck second -7.25] [file join $work batch second.log]]
set second_figures [nik::bench::figures [nik::bench::finish_batch $second]]
set first_figures [nik::bench::figures [nik::bench::finish_batch $first]]
record batch_two_decks [expr {[dict get $first_figures figure] == 3.5
    && [dict get $second_figures figure] == -7.25}] "read $first_figures and $second_figures"

# run one deck to its end
set figures [nik::bench::figures [nik::bench::run_batch [batch_deck single 12] \
    [file join $work batch single.log]]]
record batch_single [expr {[dict get $figures figure] == 12}] "read $figures"

# refuse a deck that ngspice reports an error in, and a missing deck
set broken [work_file batch/broken.sp "batch broken\nr1 a 0 1k\nxbad a 0 no_such_block\n.control\nop\n.endc\n.end"]
record batch_error [catch {nik::bench::run_batch $broken [file join $work batch broken.log]}] \
    "a deck with an error passed"
record batch_missing [catch {nik::bench::run_batch [file join $work batch none.sp] \
    [file join $work batch none.log]}] "a missing deck passed"

# stop a started deck before its end
set long [work_file batch/long.sp [join {
    "batch long"
    "v1 a 0 pulse(0 1 0 1n 1n 5n 10n)"
    "r1 a b 1k"
    "c1 b 0 1p"
    ".control"
    "tran 1p 100u"
    "print v(b)"
    ".endc"
    ".end"} \n]]
set batch [nik::bench::start_batch $long [file join $work batch long.log]]
set process [pid [dict get $batch channel]]
after 200
set running [expr {![catch {exec kill -0 {*}$process}]}]
nik::bench::stop_batch $batch
set stopped [catch {exec kill -0 {*}$process}]
record batch_stop [expr {$running && $stopped}] "running before the stop $running, ended after it $stopped"
