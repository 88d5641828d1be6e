# Integrated noise, as bench/noise.sp measures it

# take the bench's control block
proc noise_control {} {
    return [bench_measure noise.sp]
}

# run it on resistors and capacitors and compare the figures
# A case that expects a refusal names the figures that must not be printed.
proc noise_case {name circuit expected} {
    lassign [spice_run $name "$name\n.options sparse\n$circuit\n[noise_control]\n.end"] status output figures
    if {[lindex $expected 0] eq "refuses"} {
        record_refusal $name $status $figures [lrange $expected 1 end]
        return
    }
    record_figures $name $figures $expected
}

# termination, check copy and reference lines of known noise
# The 50 ohm sources face 50 ohm on each side, so each side is 25 ohm and the difference
# carries 4kT 50 ohm over the 1 GHz band. The check copy's sources are silent, so each of its
# 50 ohm halves reaches its line through a divider of one half, 4kT 25 ohm in all. Each
# reference line is 100 kohm across its capacitor, kT/C less the 0.14 % (1 pF) or 0.19 % (4 pF)
# of its power that falls outside the band.
set lines {
vinp inp_src 0 dc 0 ac 1
rinp inp_src tp 50
rterm_p tp 0 50
vinn inn_src 0 dc 0
rinn inn_src tn 50
rterm_n tn 0 50

vinpc inpc_src 0 dc 0
rinpc inpc_src tpc 50 noisy=0
rcheck_p tpc 0 50
vinnc innc_src 0 dc 0
rinnc innc_src tnc 50 noisy=0
rcheck_n tnc 0 50

rline_p vrp 0 100k
cline_p vrp 0 1p
rline_n vrn 0 100k
cline_n vrn 0 4p
}

# read them at 100 C
# At 373.15 K the termination gives 32.10 uV and the check copy 22.70 uV. The lines give
# 71.73 and 35.86 uV, 80.19 uV together, and with the termination 86.37 uV.
noise_case noise_hot ".temp 100\n$lines" {
    termination_uv {32.10 0.1} hand_termination_uv {32.10 0.05}
    rppd_uv {22.70 0.1} hand_rppd_uv {22.70 0.05}
    vrp_uv {71.73 0.1} vrn_uv {35.86 0.1} ladder_uv {80.19 0.15} common_uv {86.37 0.15}
}

# swap the line capacitors at the default 27 C
# At 300.15 K the termination gives 28.79 uV and the check copy 20.36 uV. The lines give
# 32.16 and 64.33 uV, 71.92 uV together, and with the termination 77.47 uV.
noise_case noise_lines_swapped [string map {"vrp 0 1p" "vrp 0 4p" "vrn 0 4p" "vrn 0 1p"} $lines] {
    termination_uv {28.79 0.1} hand_termination_uv {28.79 0.05}
    rppd_uv {20.36 0.1} hand_rppd_uv {20.36 0.05}
    vrp_uv {32.16 0.1} vrn_uv {64.33 0.1} ladder_uv {71.92 0.15} common_uv {77.47 0.15}
}

# leave out the check copy
noise_case noise_no_check_copy [regsub -all {\n[^\n]*(tpc|tnc)[^\n]*} $lines {}] {
    refuses rppd_uv common_uv
}

# leave out the lower reference line
noise_case noise_no_vrn_line [regsub -all {\n[^\n]*vrn[^\n]*} $lines {}] {
    refuses vrn_uv ladder_uv common_uv
}
