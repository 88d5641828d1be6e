# Nikspread build, tests and sign-off

CONFIG := signoff/nikspread.toml
VVP    := build/rtl/nik_counter.vvp build/rtl/nikspread128_digital.vvp

# kit and the Python that has the klayout module
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all rtl test macro macro128 model counter-flow decimator-flow plots signoff clean layout blocks leaf-blocks macro-layout mim-area tile-png block-png slice-loads core-loads crossings

all: rtl

# logic RTL for the co-simulated macro benches
rtl: $(VVP)

build/rtl/nik_counter.vvp: rtl/nik_counter.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# both counters and the decimator, one co-simulation for the 128-slice benches
build/rtl/nikspread128_digital.vvp: rtl/nik_counter.sv rtl/nik_decimator.sv rtl/nikspread128_digital.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s nikspread128_digital -o $@ $^

# own tests of the measurement scripts
test: rtl
	tclsh tests/run_tests.tcl

# whole macro on transistors at typical
macro: rtl
	signoff sim $(CONFIG) macro_tone --corner tt
	signoff sim $(CONFIG) macro_dc --corner tt

# 128-slice macro on transistors at typical, eight DC levels and the tone, two seeds each
macro128: rtl
	signoff sim $(CONFIG) macro128_dc --corner tt --samples 2
	signoff sim $(CONFIG) macro128_tone --corner tt --samples 2

# threshold deck, model, trim and spectrum at typical
model:
	signoff sim $(CONFIG) model --corner tt

# counter through the kit's OpenROAD flow
counter-flow:
	tclsh flow/counter_flow.tcl

# decimator through the kit's OpenROAD flow
decimator-flow:
	tclsh flow/decimator_flow.tcl

# datasheet plots from a sign-off run of the macro configuration
# gnuplot is installed here when it is missing, because no other target needs it.
PLOT_SPEC ?= build/signoff/nikspread/spec
plots:
	command -v gnuplot >/dev/null || { apt-get update && apt-get install -y gnuplot-nox; }
	tclsh doc/plots.tcl $(PLOT_SPEC) $(PLOT_SPEC) doc

# full sign-off, every bench at every corner, and the drawn tile
signoff: rtl layout
	signoff run $(CONFIG)
	for config in signoff/nikspread_*.toml; do \
	  case $$config in *.limits.toml|*.blocks.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# drawn blocks, the assembled core last because it reads the blocks' GDS
# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, so the pSD of each
# resistor cell is copied onto the layers that it lacks.
DRAWN := nik_tile nik_input nik_bias nik_ladder nik_clock nik_core
.PHONY: $(addprefix block-,$(DRAWN))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
STDCELL_CDL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl

define RESISTOR_LAYERS
import sys
import klayout.db as db
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
added = {"rhigh": (7, 111), "rppd": (111,)}
count = 0
for cell in layout.each_cell():
    for prefix, layers in added.items():
        if cell.name.startswith(prefix):
            for target in layers:
                cell.shapes(layout.layer(target, 0)).insert(cell.shapes(psd))
            count += 1
layout.write(path)
print(f"{path}: layers added to {count} resistor cell(s)")
endef
export RESISTOR_LAYERS

# the whole macro: the drawn blocks, the counter strip, then the macro's GDS and LEF
layout: blocks macro-layout

# Each block is drawn in a Magic run of its own, which writes only build/layout/BLOCK and
# BLOCK.gds, so `make -j` draws the blocks side by side and the core, which reads their GDS,
# after them. DRAWN=nik_bias draws that block alone.
# leaf-blocks draws every block but the core, which is all that the macro configuration extracts.
blocks: $(addprefix block-,$(DRAWN))

leaf-blocks: $(addprefix block-,$(filter-out nik_core,$(DRAWN)))

block-nik_core: leaf-blocks

$(addprefix block-,$(DRAWN)): block-%:
	mkdir -p build/layout
	rm -f build/layout/$*.gds
	$(MAGIC) layout/$*.tcl
	$(PYTHON_EXE) -c "$$RESISTOR_LAYERS" build/layout/$*.gds

# counter strip from its flow, with its netlist of kit cells for the macro's LVS
# The flow's own make runs without this make's job flags, which its rules do not take.
COUNTER_SOURCES := rtl/nik_counter.sv $(wildcard flow/counter/*) flow/counter_flow.tcl flow/block_flow.tcl layout/nik_floorplan.tcl \
  scripts/nik_netlist.tcl
build/layout/nik_counter.gds: $(COUNTER_SOURCES)
	mkdir -p build/layout
	MAKEFLAGS= tclsh flow/counter_flow.tcl --out build/layout
	tclsh scripts/nik_netlist.tcl --verilog build/layout/nik_counter.v --cells $(STDCELL_CDL) \
	  --out build/layout/nik_counter.spice

macro-layout: blocks build/layout/nik_counter.gds
	rm -f build/layout/nikspread.gds build/layout/nikspread.lef
	$(MAGIC) layout/nikspread.tcl

# MIM area against the kit's rule MIM.gR, 174,800 um2 a chip, on the macro and on the core
# signoff's DRC checks both cells in one placed layout and so counts the MIM twice; this reads each
# cell alone. The GDS is read as it stands, so run `make layout` first.
MIM_LIMIT := 174800
mim-area:
	$(PYTHON_EXE) scripts/mim_area.py build/layout/nikspread.gds nikspread $(MIM_LIMIT)
	$(PYTHON_EXE) scripts/mim_area.py build/layout/nik_core.gds nik_core $(MIM_LIMIT)

# slice wiring loads of the slice and preamp benches, from the tile's extraction
slice-loads: layout
	signoff extract signoff/nikspread_tile.toml nik_tile
	tclsh bench/slice_loads.tcl build/extracted/nik_tile.spice > bench/nik_slice_loads.spice.new
	mv bench/nik_slice_loads.spice.new bench/nik_slice_loads.spice

# wiring loads between the core's blocks, from its hierarchical extraction
# The core's own capacitors are then the top-level share, because every block's extraction keeps
# its own. The GDS is read as it stands, so run `make layout` first where it is stale.
CORE_LOADS_DIR ?= build/core_loads
core-loads: build/layout/nik_core.gds
	rm -rf $(CORE_LOADS_DIR)
	mkdir -p $(CORE_LOADS_DIR)
	printf '%s\n' 'gds readonly true' 'gds read $(CURDIR)/build/layout/nik_core.gds' 'load nik_core' \
	  'extract all' 'ext2spice hierarchy on' 'ext2spice format ngspice' 'ext2spice cthresh 0' \
	  'ext2spice -o nik_core.spice' 'quit -noprompt' > $(CORE_LOADS_DIR)/extract.tcl
	cd $(CORE_LOADS_DIR) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  extract.tcl > extract.log 2>&1 || { tail -20 extract.log; exit 1; }
	tclsh scripts/core_loads.tcl $(CORE_LOADS_DIR)/nik_core.spice layout/nik_core.tcl \
	  $(PDK_ROOT)/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf analog/nik_core_loads.spice

# tile layout picture
tile-png: layout
	mkdir -p doc
	$(PYTHON_EXE) layout/render_tile.py build/layout/nik_tile.gds doc/nik_tile.png

# pictures of every drawn block
block-png: layout
	mkdir -p doc
	for block in $(filter-out nik_core,$(DRAWN)) nikspread; do \
	  $(PYTHON_EXE) layout/render_tile.py build/layout/$$block.gds doc/$$block.png || exit 1; \
	done

# crossings of the corners, each block's shortest bench
# Kept out of CI. Each run logs to build/crossings, and a failed run does not stop the others.
CROSSINGS        := bench/crossings.toml
CROSSING_CORNERS := ss_cold_low ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := preamp bias_loop bias_start slice slice16 tile_delay tile_kick noise
CROSSING_RUNS    := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),crossing-$(bench).$(corner)))

crossing_name    = $(firstword $(subst ., ,$(1)))
crossing_bench   = $(patsubst slice16,slice,$(call crossing_name,$(1)))
crossing_corner  = $(lastword $(subst ., ,$(1)))
crossing_samples = $(if $(filter slice16,$(call crossing_name,$(1))),16,0)

crossings: $(CROSSING_RUNS)

crossing-%:
	@mkdir -p build/crossings
	{ signoff sim $(CROSSINGS) $(call crossing_bench,$*) --corner $(call crossing_corner,$*) \
	    --samples $(call crossing_samples,$*) -j 1 --out build/crossings/$* \
	  || echo "$*: signoff sim failed"; } 2>&1 | tee build/crossings/$*.log
