PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_MODELS := $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0
VVP := vvp -n

CONTROLLER := rtl/coop_ctrl.sv
COSIM_IMAGES := build/cosim/pattern.vvp build/cosim/power.vvp build/cosim/ctrl_smoke.vvp build/cosim/tracking.vvp

# The cosimulated controller runs on a build copy of the kit's zero-delay models
# with a 10 ps time precision, because ngspice's Icarus shim voids a run whenever
# ngspice backs up a rejected step by more than one Icarus tick.
COSIM_KIT := build/cosim/kit_models_10ps.v

.PHONY: all cosim deps rtl-test test pattern clean

all: cosim layout merged

cosim: $(COSIM_IMAGES)

build/cosim/%.vvp: benches/%_host.sv $(CONTROLLER) $(COSIM_KIT)
	@mkdir -p $(@D)
	$(IVERILOG) -s $*_host -o $@ $^

$(COSIM_KIT): $(KIT_MODELS)
	@mkdir -p $(@D)
	sed 's|`timescale 1ns / 1ps|`timescale 1ns / 10ps|' $(KIT_MODELS) > $@
	! grep -q 'timescale 1ns / 1ps' $@

build/rtl/tb_coop_ctrl.vvp: tests/rtl/tb_coop_ctrl.sv $(CONTROLLER)
	@mkdir -p $(@D)
	$(IVERILOG) -s tb_coop_ctrl -o $@ $^ $(KIT_MODELS)

rtl-test: build/rtl/tb_coop_ctrl.vvp
	$(VVP) $<

deps: requirements.txt
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

test: deps rtl-test
	python3 -m pytest -q

# the whole-macro checkerboard at typical (and the 1.3 V stretch row beside it)
pattern: cosim
	signoff sim signoff/coop.toml pattern --corner tt -j 2

# the drawn column, written by Magic from the kit's device generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout merged abutted

# Blocks whose transistor fingers the macro's benches simulate merged into one
# instance each (layout/merge_fingers.py says how and why), from Magic's netlist
# as each block's own configuration extracts and signs it off.
MERGED := rwl_driver core
MERGE_CONFIG_rwl_driver := signoff/rwl_driver.toml
MERGE_CONFIG_core := signoff/core.toml

LEAVES := column vref_decap sense_timer replica monitor wwl_driver rwl_driver monitor_wwl_driver
layout: $(LEAVES:%=build/layout/%.gds) build/layout/core.gds

# Apart from layout, because signoff extract refuses a layout that does not match
# its schematic, and a fault drawn in the layout alone must reach LVS.
merged: $(MERGED:%=build/merged/%.spice)

# Magic exits 0 even when the script fails, so the GDS itself is the check.
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/tracks.tcl layout/periphery.tcl
	@mkdir -p $(@D)
	rm -f $@
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1 || true
	@test -s $@ || { tail -40 build/layout/$*.log; echo "no layout written; see build/layout/$*.log"; exit 1; }

# the core from the leaves, with their pins read from the GDS
build/layout/core.gds: layout/core.tcl layout/draw.tcl layout/tracks.tcl layout/periphery.tcl layout/pins.py $(LEAVES:%=build/layout/%.gds)
	rm -f $@
	$(PYTHON_EXE) layout/pins.py build/layout/core/pins.tcl $(LEAVES:%=build/layout/%.gds)
	$(MAGIC) $< </dev/null >build/layout/core.log 2>&1 || true
	@test -s $@ || { tail -40 build/layout/core.log; echo "no layout written; see build/layout/core.log"; exit 1; }

build/merged/%.spice: build/layout/%.gds cells/%.spice layout/merge_fingers.py
	@mkdir -p $(@D) build/magic
	signoff extract $(MERGE_CONFIG_$*) $* --to build/magic --out build/magic/$*_log >build/magic/$*.log 2>&1 || { cat build/magic/$*.log; exit 1; }
	python3 layout/merge_fingers.py build/magic/$*.spice $@

# the core's schematic is every cell's
build/merged/core.spice: $(wildcard cells/*.spice)

# coupling of one column to its neighbours, from three abutted columns (outside CI)
abutted: build/layout/column.gds
	$(MAGIC) layout/abutted.tcl </dev/null
	python3 layout/abutted_caps.py

# the controller through the stock OpenROAD flow to a timed route (outside CI)
.PHONY: flow

flow:
	flow/run.sh route build/flow

# the drawn column and core as pictures for the documents, and the core's wiring
# capacitance by net class (outside all)

.PHONY: picture

picture: build/layout/column.gds build/layout/core.gds
	$(PYTHON_EXE) layout/picture.py column
	$(PYTHON_EXE) layout/picture.py core
	signoff extract signoff/core.toml core --to build/extracted
	python3 layout/core_caps.py build/extracted/core.spice

# the datasheet's figures, drawn from the last run of signoff/coop.toml (outside all)
.PHONY: figures

figures:
	python3 doc/figures/plot.py --run build/signoff/coop --out doc/figures

clean:
	rm -rf build/cosim build/rtl

# the controller's cocotb bench and its reset test on the RTL and the flow's netlist
.PHONY: logic

logic: deps
	signoff sim signoff/coop.toml logic --corner tt --out build/logic
