# Nikspread build, tests and sign-off

CONFIG := signoff/nikspread.toml
VVP    := build/rtl/nik_counter.vvp

.PHONY: all rtl test macro signoff clean

all: rtl

# counter RTL for the co-simulated macro benches
rtl: $(VVP)

$(VVP): rtl/nik_counter.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# own tests of the measurement scripts
test: rtl
	tclsh tests/run_tests.tcl

# whole macro on transistors at typical
macro: rtl
	signoff sim $(CONFIG) macro_tone --corner tt
	signoff sim $(CONFIG) macro_dc --corner tt

# full sign-off, every bench at every corner
signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
