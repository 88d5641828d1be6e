# Slice wiring loads summed from a tile extraction, as bench/slice_loads.tcl writes them

# write a small extraction and run the generator on it
proc slice_loads_run {name text} {
    global root work
    set path [file join $work $name.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set status [catch {exec tclsh [file join $root bench slice_loads.tcl] $path 2>@1} output]
    return [list $status $output]
}

# capacitance that the output gives one bench capacitor, in fF, or an empty string
proc slice_loads_value {output name} {
    foreach line [split $output \n] {
        if {[regexp "^$name \\S+ 0 (\\S+)f\$" $line -> value]} { return $value }
    }
    return ""
}

# every slice-0 net with 1 fF to vss, so that only the nets under test differ
set slice_loads_nets {a0p a0n xp0_si xp0_sr xc0_fn xc0_fp xc0_ft xc0_lt xc0_outp xc0_outn
    xc0_q xc0_qb xc0_q1 xc0_qb1 xc0_qi d0}
set slice_loads_base "* nik_tile, extracted\n"
set index 0
foreach n $slice_loads_nets {
    append slice_loads_base "Cb$index $n vss 1e-15\n"
    incr index
}

# A coupling capacitor counts on both of its nets, whichever it names first: 2 fF from a0p to
# a0n and 0.5 fF written as a0n to a0p put 3.5 fF on each, and 4.25 fF with an f suffix on si.
lassign [slice_loads_run loads_known "$slice_loads_base\nCw0 a0p a0n 2e-15\nCw1 a0n a0p 0.5f\nCw2 xp1_si xp0_si 4.25f"] status output
set got [list [slice_loads_value $output cx_outp] [slice_loads_value $output cx_outn] \
    [slice_loads_value $output cx_si] [slice_loads_value $output cx_sr]]
record loads_known [expr {!$status && $got eq {3.50 3.50 5.25 1.00}}] \
    "expected 3.50 3.50 5.25 1.00 fF on outp, outn, si, sr, got $got ($output)"

# unequal loads in both orders: the larger stays on its own net
lassign [slice_loads_run loads_order "$slice_loads_base\nCw0 xc0_fp vss 3e-15\nCw1 vss xc0_fn 1e-15"] status output
set got [list [slice_loads_value $output cx_fp] [slice_loads_value $output cx_fn]]
record loads_order [expr {!$status && $got eq {4.00 2.00}}] "expected fp 4.00 and fn 2.00 fF, got $got"

# a net of slice 0 that the extraction lacks must fail
set without_d [string map {"d0 vss" "d9 vss"} $slice_loads_base]
lassign [slice_loads_run loads_missing_net $without_d] status output
record loads_missing_net [expr {$status && [string match *d0* $output]}] "exit $status: $output"

# a capacitor line that does not parse must fail
lassign [slice_loads_run loads_garbled "$slice_loads_base\nCw0 a0p a0n two_fF"] status output
record loads_garbled $status "exited 0: $output"

# an extraction with no capacitor at all must fail
lassign [slice_loads_run loads_empty "* nik_tile, extracted\nX0 a b c d sg13_lv_nmos w=1u l=0.13u"] status output
record loads_empty $status "exited 0: $output"
