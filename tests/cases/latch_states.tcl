# Initial states of the SR latches in the threshold deck

source [file join $root scripts nik_bench.tcl]

# a flat extracted tile names the latch of slice 0 xc0_q and xc0_qb
set extracted [work_file latch_extracted.spice [join {
    "* flat tile"
    ".subckt nik_comparator inp inn clk clkb d vdd vss"
    "xm13 q1 outn vdd vdd sg13_lv_pmos w=1.2u l=0.13u"
    ".ends"
    ".subckt nik_tile vip vin vrp vrn ntail clkt d0 d1 d2 d3 vdd vss"
    "X0 xc0_q xc0_qb vss vss sg13_lv_nmos w=0.6u l=0.13u"
    "X1 xc0_qb xc0_q vss vss sg13_lv_nmos w=0.6u l=0.13u"
    ".ends"
} \n]]
set lines [nik::bench::latch_states $extracted 16 1.2]
record latch_extracted_count [expr {[llength $lines] == 129}] "gave [llength $lines] lines for 16 tiles"
record latch_extracted_control [expr {[lindex $lines 0] eq "vhold_latch hold_latch 0 pwl(0 1 20p 1 30p 0)"}] \
    "gave '[lindex $lines 0]'"
record latch_extracted_first [expr {[lindex $lines 1] eq "bhold_q_0_0 xt0.xc0_q 0 i = 10m*v(hold_latch)*v(xt0.xc0_q)"
    && [lindex $lines 2] eq "bhold_qb_0_0 xt0.xc0_qb 0 i = 10m*v(hold_latch)*(v(xt0.xc0_qb)-1.2)"}] \
    "gave '[lindex $lines 1]' and '[lindex $lines 2]'"
record latch_extracted_last [expr {[lindex $lines end] eq "bhold_qb_15_3 xt15.xc3_qb 0 i = 10m*v(hold_latch)*(v(xt15.xc3_qb)-1.2)"}] \
    "gave '[lindex $lines end]'"
set lines [nik::bench::latch_states $extracted 2 1.32]
record latch_extracted_tiles [expr {[llength $lines] == 17
    && [lindex $lines 12] eq "bhold_qb_1_1 xt1.xc1_qb 0 i = 10m*v(hold_latch)*(v(xt1.xc1_qb)-1.32)"}] \
    "gave '[lindex $lines 12]' of [llength $lines]"

# the schematic tile instantiates the comparator, whose latch is xc0.q
set lines [nik::bench::latch_states [file join $root analog nik_tile.spice] 16 1.08]
record latch_schematic [expr {[llength $lines] == 129
    && [lindex $lines 13] eq "bhold_q_1_2 xt1.xc2.q 0 i = 10m*v(hold_latch)*v(xt1.xc2.q)"}] "gave '[lindex $lines 13]'"

# refuse a netlist without the tile, a tile without the latch, and a missing file
set no_tile [work_file latch_no_tile.spice ".subckt nik_preamp a b\n.ends"]
record latch_no_tile [catch {nik::bench::latch_states $no_tile 16 1.2}] "read a netlist without nik_tile"
set no_latch [work_file latch_no_latch.spice \
    ".subckt nik_tile vip vin\nX0 xc0_fn clk vss vss sg13_lv_nmos\n.ends"]
record latch_no_latch [catch {nik::bench::latch_states $no_latch 16 1.2}] \
    "read a tile without a latch"
record latch_missing_file [catch {nik::bench::latch_states [file join $work none.spice] 16 1.2}] \
    "read a missing netlist"
