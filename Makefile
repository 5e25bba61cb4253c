PYTHON ?= python3
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CORNER ?= typical
JOBS ?= 2

.PHONY: all netlists deps lane driver clocks blocks crossed duty-loop spiral channel logic flow test clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and fails on simultaneous starts without an undo in memory
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lane: deps netlists
	signoff sim signoff/lane.toml lane --corner $(CORNER)

driver: deps netlists
	signoff sim signoff/lane.toml driver --corner $(CORNER)

clocks: netlists
	$(PYTHON) tools/clocks.py
	$(PYTHON) tools/blockrun.py benches/blocks/clock_tree_tb.sp --corner $(CORNER)

# every block bench but the closed duty loop, which has its own target
BLOCK_BENCHES := $(filter-out duty_loop_tb,$(basename $(notdir $(wildcard benches/blocks/*_tb.sp))))
blocks: netlists
	@for bench in $(BLOCK_BENCHES); do for corner in typical slow fast; do \
	  echo "== $$bench $$corner"; $(PYTHON) tools/blockrun.py benches/blocks/$$bench.sp --corner $$corner || exit 1; done; done

# the duty loop closed around the transistor clock path as one transient, about 160 CPU minutes
duty-loop: netlists
	$(PYTHON) tools/blockrun.py benches/blocks/duty_loop_tb.sp --corner typical --tag loop

# block benches at the four crossed corners, and doc/crossed_corners.rst
crossed: netlists
	$(PYTHON) tools/crossed.py --jobs $(JOBS)

spiral:
	$(PYTHON) -m minpex.spiral

channel:
	$(PYTHON) -m minpex.channel
	$(PYTHON) -m minpex.channel --plot doc/channel_loss.png

block: netlists
	$(PYTHON) tools/blockrun.py benches/blocks/$(BENCH).sp --corner $(CORNER)

# lint, synthesis without latches, the directed bench and the reset test of the lane logic
logic:
	verilator --lint-only -Wall --top-module lane_ctrl rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv; synth -top lane_ctrl; select -assert-none t:\$$*latch* t:\$$_DLATCH*"
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/lane_ctrl_tb.vvp -s lane_ctrl_tb rtl/*.sv tests/logic/detector_standin.sv \
	  tests/logic/receiver_standin.sv tests/logic/lane_ctrl_tb.sv
	vvp -n build/logic/lane_ctrl_tb.vvp
	$(PYTHON) tools/reset_test.py

# the logic through the kit's ORFS flow into build/flow, one OpenROAD thread, about 23 minutes
flow:
	flow/run.sh

test: deps netlists
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
