PYTHON ?= python3
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL := build/rtl

.PHONY: all rtl benches cells tables sizing test requirements signoff clean

all: rtl benches cells layout

rtl: $(RTL)/ctrl_phase.sp $(RTL)/ctrl_merge.vvp

$(RTL)/sky130_fd_sc_hd__tt_025C_1v80.lib: $(LIBERTY)
	mkdir -p $(RTL)
	cp $< $@

$(RTL)/ctrl_phase.json: rtl/ctrl_phase.sv flow/synth_phase.ys $(RTL)/sky130_fd_sc_hd__tt_025C_1v80.lib
	TMPDIR=/tmp yosys -q -l $(RTL)/synth_phase.log flow/synth_phase.ys

$(RTL)/ctrl_phase.sp: $(RTL)/ctrl_phase.json fletsub/netlist.py
	$(PYTHON) -m fletsub.netlist $< ctrl_phase $@

$(RTL)/ctrl_merge.vvp: rtl/ctrl_merge_cosim.sv rtl/ctrl_merge.sv
	mkdir -p $(RTL)
	iverilog -g2012 -o $@ $^

# the committed benches must equal what their generator writes
benches:
	mkdir -p build/benches
	$(PYTHON) -m fletsub.gen_benches --out build/benches
	for f in build/benches/*.sp; do cmp $$f benches/$$(basename $$f) || exit 1; done

# so must the generated reference ladder
cells:
	mkdir -p build/cells
	$(PYTHON) -m fletsub.gen_refladder --out build/cells
	for f in refladder refladder_legs; do cmp build/cells/$$f.sp cells/$$f.sp || exit 1; done

tables:
	$(PYTHON) -m fletsub.devices --out build/tables --work build/tables/runs

sizing: tables
	$(PYTHON) -m fletsub.sizing --tables build/tables

requirements:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: requirements
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/; the channel's last, as it takes longest
signoff: requirements all
	signoff run signoff/comp_fine.toml
	signoff run signoff/subtha.toml
	signoff run signoff/fletsub.toml

# the drawn blocks, written by one gdstk script
.PHONY: layout
layout:
	mkdir -p build/layout
	$(PYTHON) layout/draw.py build/layout/subtha.gds
	$(PYTHON) layout/comp_fine.py build/layout

# each block's shortest bench at the corner crossings that the locked set leaves out;
# outside CI, the table goes into doc/notes/crossed-corners.md
CROSSED := ss_hot,ff_cold,ff_low_hot,ss_rc_low,ff_rc_high
CROSSED_BENCHES := startup headroom ladder_legs legs_loop subtha_step_ideal coarse_settle \
	comp_decide comp_decide_lp refsettle coarse_disturb

.PHONY: crossed
crossed: requirements all
	signoff sim flow/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) -j $$(nproc)

# ramp80 at both ends of the temperature range of every corner; outside CI (flow/temperature.toml
# says why), the figures go into the README
.PHONY: ramp80-temperature
ramp80-temperature: requirements all
	signoff sim flow/temperature.toml ramp80 --corner tt,ss,ff --at temp=-40,85 -j 6

# convert at tt over eight mismatch seeds; outside CI, every result goes into the README
.PHONY: convert-mismatch
convert-mismatch: requirements all
	signoff sim flow/mismatch.toml convert --corner tt --samples 8 -j $$(nproc)

# supply current of each block in both modes, for the power table; outside CI
.PHONY: power-split
power-split: requirements all
	signoff sim flow/datasheet.toml power_split power_split_lp --corner tt -j 2

clean:
	rm -rf build
