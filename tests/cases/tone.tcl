# Coherent tone through the measurement script

set tone_arguments {--preamble 2 --settle 16 --count 64 --cycles 13}

# fit a clean tone of known amplitude
measure_case tone_clean tone $tone_arguments [dict create \
    counts [synth::tone_counts 2 16 64 13 32 20 0.7 0]] {
    amplitude_counts {20 0.3} residual_counts {0.29 0.1} mean_count {32 0.1}
    unresolved {0 0} count_mismatch {0 0}
}

# put a third harmonic into the residual
measure_case tone_third_harmonic tone $tone_arguments [dict create \
    counts [synth::tone_counts 2 16 64 13 32 20 -1.2 4]] {
    amplitude_counts {20 0.3} residual_counts {2.83 0.15}
}

# catch a counter one cycle late
# Two pairs of neighbouring samples share a count, so 62 of 64 differ.
measure_case tone_counter_late tone $tone_arguments [dict create \
    counts [synth::tone_counts 2 16 64 13 32 20 0.7 0] count_delay 1] {
    amplitude_counts {20 0.3} count_mismatch {62 0}
}
