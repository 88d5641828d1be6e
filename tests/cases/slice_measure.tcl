# Slice threshold by bisection, as bench/slice.sp measures it

# run the bench's parameters and control block on a stand-in slice
proc slice_measure_run {name circuit} {
    return [spice_run $name "$name\n.param vdd=1.2 vref_mid=0.75\n$circuit\n[bench_measure slice.sp param]\n.end"]
}

# check a threshold against the expected figures
proc slice_measure_case {name circuit expected} {
    puts "running $name"
    lassign [slice_measure_run $name $circuit] status output figures
    record_figures $name $figures $expected
}

# check that a search gives no threshold and prints the deck's error line
proc slice_measure_refused {name circuit} {
    puts "running $name"
    lassign [slice_measure_run $name $circuit] status output figures
    set printed [dict exists $figures offset_mv]
    set complained [string match "*error: the slice did not decide*" $output]
    record $name [expr {$status || (!$printed && $complained)}] \
        "ngspice exited 0, offset_mv [expr {$printed ? "= [dict get $figures offset_mv]" : "not printed"}],\
        error line [expr {$complained ? "printed" : "missing"}]"
}

# stand-in slice with an input offset
# The preamplifier has a gain of 4 and an input offset set by threshold, and its outputs sit
# on 0.6 V plus drift_p and drift_n. The decision rises at tfirst, the first clock edge, when
# outp exceeds outn by more than latch, and is low before it.
set slice_stand_in {
.param threshold=23m latch=0 drift_p=0 drift_n=0
vvip vip 0 {vref_mid+vdiff/2}
vvin vin 0 {vref_mid-vdiff/2}
bp outp 0 v = 0.6 + 2*(v(vip) - v(vin) - {threshold}) + {drift_p}
bn outn 0 v = 0.6 - 2*(v(vip) - v(vin) - {threshold}) + {drift_n}
bd dsrc 0 v = {vdd}*u(time - {tfirst})*u(v(outp) - v(outn) - {latch})
rd dsrc d 1k
cd d 0 10f
}

# positive threshold
# Nine halvings of +-200 mV close on 22.66 to 23.44 mV around 23 mV, so the figure is their
# middle, 23.05 mV. The outputs at 0 V differ by -92 mV both times.
slice_measure_case slice_threshold_positive $slice_stand_in {
    offset_mv {23.0 0.4} repeat_shift_uv {0 0.01}
}

# negative threshold
# The search closes on -37.50 to -36.72 mV, which gives -37.11 mV.
slice_measure_case slice_threshold_negative [string map {threshold=23m threshold=-37m} $slice_stand_in] {
    offset_mv {-37.0 0.4} repeat_shift_uv {0 0.01}
}

# thresholds beyond the search, on either side
slice_measure_refused slice_threshold_above [string map {threshold=23m threshold=250m} $slice_stand_in]
slice_measure_refused slice_threshold_below [string map {threshold=23m threshold=-250m} $slice_stand_in]

# a decision line that never rises
slice_measure_refused slice_never_decides [string map {"u(time - {tfirst})" "u({tfirst} - time)"} $slice_stand_in]

# no decision line at all
slice_measure_refused slice_no_decision [string map {"rd dsrc d 1k" "rd dsrc q 1k" "cd d 0" "cd q 0"} $slice_stand_in]

# output drift redrawn at each reload, on outp and then on outn
# A sigma of 100 uV moves the repeated point by far more than 1 uV, and in opposite directions
# on the two outputs. A control block ahead of the bench's seeds the random sequence before the
# first reload so that the case repeats. The draw made while the deck is first read is unused.
proc slice_seeded {seed} { return ".control\nsetseed $seed\n.endc" }
slice_measure_refused slice_repeat_drift_outp \
    "[string map {drift_p=0 "drift_p=agauss(0,100u,1)"} $slice_stand_in]\n[slice_seeded 1]"
slice_measure_refused slice_repeat_drift_outn \
    "[string map {drift_n=0 "drift_n=agauss(0,100u,1)"} $slice_stand_in]\n[slice_seeded 1]"

# comparator offset redrawn at each reload, flipping the repeated decision both ways
# The preamplifier outputs repeat exactly. With seed 1 the first decision at 0 V is high and
# the repeated one low, with seed 4 the other way round.
set slice_random_latch [string map {latch=0 "latch=agauss(0,40m,1)" threshold=23m threshold=0} $slice_stand_in]
slice_measure_refused slice_repeat_falls "$slice_random_latch\n[slice_seeded 1]"
slice_measure_refused slice_repeat_rises "$slice_random_latch\n[slice_seeded 4]"
