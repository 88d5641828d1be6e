# Loop gain by double injection, as bench/bias_loop.sp measures it

# take the bench's measurement, from the voltage injection to the end of its control block
proc loop_gain_control {} {
    set deck [bench_deck bias_loop.sp]
    if {![regexp {\n(\* voltage injection\n.*?\n\.endc)\n} $deck -> control]} {
        error "bench/bias_loop.sp has no voltage injection step"
    }
    return $control
}

# run it on a small loop and compare the three figures
proc loop_gain_case {name circuit expected} {
    stand_in_case $name "$name\n$circuit\n.control\n[loop_gain_control]\n.end" phase_margin_deg $expected
}

# two-pole loop with a known answer
# The transconductor sinks 1 mS times v(mid) from the driver side. Joined, the loop gain is
# gm/(1/Za + 1/Zb + Ybranch) times the RC low pass, 18.06 dB at DC, unity at 20.95 MHz with
# 55.37 degrees of phase margin.
set two_pole {
g1 line 0 mid 0 1m
ra line 0 10k
ca line 0 1p
rb ntail 0 40k
cb ntail 0 3p
rm ntail mid 10k
cm mid 0 1p
vinj ntail line dc 0 ac 1
iinj 0 ntail dc 0 ac 0
}
loop_gain_case loop_two_pole $two_pole {
    loop_gain_db {18.06 0.05} unity_mhz {20.95 0.3} phase_margin_deg {55.4 0.5}
}

# halve the transconductance
# The gain falls by 6 dB and the unity-gain frequency and phase margin move with it.
loop_gain_case loop_half_gm [string map {"mid 0 1m" "mid 0 0.5m"} $two_pole] {
    loop_gain_db {12.04 0.05}
}

# swap the probe's sides
# Driving the wrong side reads the inverse of the return ratio, so no unity crossing falls.
loop_gain_case loop_probe_swapped [string map {"vinj ntail line" "vinj line ntail" "iinj 0 ntail" "iinj 0 line"} $two_pole] fails

# leave out the current injection
loop_gain_case loop_no_current_probe [string map {"iinj 0 ntail dc 0 ac 0" ""} $two_pole] fails
