PYTHON ?= python3
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CORNER ?= typical
JOBS ?= 2

.PHONY: all netlists deps lane lane-idle lane-modes modes driver clocks blocks crossed duty-loop spiral channel logic flow drawn layout compare-extraction test clean

all: netlists layout

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and fails on simultaneous starts without an undo in memory
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lane: deps netlists layout
	signoff sim signoff/lane.toml lane --corner $(CORNER)

# the lane through idle and both pd edges at the three corners side by side, about 35 CPU minutes each
lane-idle: deps netlists layout
	@for corner in typical slow fast; do \
	  LANE_IDLE=1 signoff sim signoff/lane.toml lane --corner $$corner --out build/lane-idle-$$corner \
	    >build/lane-idle-$$corner.log 2>&1 & done; wait
	@for corner in typical slow fast; do echo "== $$corner"; grep -E "^lane |row device_stress" build/lane-idle-$$corner.log \
	  || { tail -5 build/lane-idle-$$corner.log; exit 1; }; done

# the lane at typical at 5 and 2.5 Gb/s side by side, each trained at its rate around the model, about 15 and
# 25 CPU minutes
LANE_MODES := 1:5g 2:2g5
lane-modes: deps netlists layout
	@for mode in $(LANE_MODES); do rate=$${mode%%:*}; name=$${mode#*:}; \
	  LANE_RATE=$$rate signoff sim signoff/lane.toml lane --corner typical --out build/lane-modes-$$name \
	    >build/lane-modes-$$name.log 2>&1 & done; wait
	@for mode in $(LANE_MODES); do name=$${mode#*:}; log=build/lane-modes-$$name.log; \
	  figures=build/lane-modes-$$name/spec/lane/typical/command.log; echo "== $$name"; \
	  grep -E "^(rate_gbps|bit_errors|bits_checked|eye_height_mv|eye_width_ui|energy_pj_bit|stress_ratio|model_error_pct|pre_code|post_code|duty_code) = " $$figures \
	    || { tail -5 $$log; exit 1; }; \
	  grep -qx "bit_errors = 0" $$figures || { echo "lane at $$name: bit errors"; exit 1; }; \
	done

# the model at every swing code, trained at 10, 5 and 2.5 Gb/s, one corner after another; each run simulates
# the other codes' pulses side by side
MODES_CORNERS ?= typical slow fast
modes: deps netlists layout
	@for corner in $(MODES_CORNERS); do \
	  MODES_TABLE=1 signoff sim signoff/lane.toml blocks --corner $$corner --out build/modes-$$corner \
	    >build/modes-$$corner.log 2>&1; \
	  figures=build/modes-$$corner/spec/blocks/$$corner/command.log; \
	  echo "== $$corner"; grep -E "^swing[0-3]_rate[0-2]_" $$figures || { tail -5 build/modes-$$corner.log; exit 1; }; \
	  test $$(grep -c "^swing[0-3]_rate[0-2]_trained = 1$$" $$figures) -eq 12 || { echo "modes at $$corner: not every mode trained"; exit 1; }; \
	done

driver: deps netlists layout
	signoff sim signoff/lane.toml driver --corner $(CORNER)

clocks: netlists
	$(PYTHON) tools/clocks.py
	$(PYTHON) tools/blockrun.py benches/blocks/clock_tree_tb.sp --corner $(CORNER)

# every block bench but the closed duty loop, which has its own target
BLOCK_BENCHES := $(filter-out duty_loop_tb,$(basename $(notdir $(wildcard benches/blocks/*_tb.sp))))
blocks: netlists
	@for bench in $(BLOCK_BENCHES); do for corner in typical slow fast; do \
	  echo "== $$bench $$corner"; $(PYTHON) tools/blockrun.py benches/blocks/$$bench.sp --corner $$corner || exit 1; done; done

# the duty loop closed around the transistor clock path: both chop polarities side by side, about 45 CPU
# minutes each, then a short run at their midpoint
duty-loop: netlists
	@for polarity in 0 1; do \
	  $(PYTHON) tools/blockrun.py benches/blocks/duty_loop_tb.sp --corner typical --tag chop$$polarity \
	    --param polarity=$$polarity >build/duty-loop-chop$$polarity.log 2>&1 & done; wait
	@flip0=$$(sed -n 's/^duty_loop\.flip_chop0 = //p' build/duty-loop-chop0.log); \
	flip1=$$(sed -n 's/^duty_loop\.flip_chop1 = //p' build/duty-loop-chop1.log); \
	test -n "$$flip0" && test -n "$$flip1" || { tail -3 build/duty-loop-chop0.log build/duty-loop-chop1.log; exit 1; }; \
	sum=$$((flip0 + flip1)); code=$$((sum >= 64 ? 31 : sum >> 1)); \
	grep -h '^duty_loop\.' build/duty-loop-chop0.log build/duty-loop-chop1.log; \
	$(PYTHON) tools/blockrun.py benches/blocks/duty_loop_midpoint.sp --corner typical --param code=$$code

# block benches at the four crossed corners, and doc/crossed_corners.rst
crossed: netlists
	$(PYTHON) tools/crossed.py --jobs $(JOBS)

spiral:
	$(PYTHON) -m minpex.spiral

# mux_pdrv and its spirals, and ffe_drv with its unit cell, drawn in Magic into build/layout/
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
drawn: netlists
	@mkdir -p build/layout/device build/layout/cut
	$(PYTHON) -m minpex.spiral --layout build/layout/spiral_segments.tcl --device build/layout/spiral_device.spice
	klayout -b -r layout/pcells.py >build/layout/pcells.log 2>&1 || { cat build/layout/pcells.log; exit 1; }
	@for view in device cut; do \
	  rm -f build/layout/$$view/spiral.gds build/layout/$$view/mux_pdrv.gds; \
	  cut=$$( [ $$view = cut ] && echo 1 ); \
	  LAYOUT_DIR=build/layout/$$view LAYOUT_CUT=$$cut $(MAGIC) layout/spiral.tcl </dev/null >build/layout/$$view/spiral.log 2>&1; \
	  LAYOUT_DIR=build/layout/$$view $(MAGIC) layout/mux_pdrv.tcl </dev/null >build/layout/$$view/mux_pdrv.log 2>&1; \
	  for cell in spiral mux_pdrv; do \
	    grep -q "^wrote build/layout/$$view/$$cell.gds" build/layout/$$view/$$cell.log && test -s build/layout/$$view/$$cell.gds || \
	      { grep -i "error" build/layout/$$view/$$cell.log; echo "layout: Magic wrote no $$view/$$cell.gds, see build/layout/$$view/$$cell.log"; exit 1; }; \
	  done; \
	done
	@mkdir -p build/layout/ffe
	rm -f build/layout/ffe/ffe_unit.gds build/layout/ffe/ffe_drv.gds
	LAYOUT_DIR=build/layout/ffe $(MAGIC) layout/ffe_drv.tcl </dev/null >build/layout/ffe/ffe_drv.log 2>&1
	@for cell in ffe_unit ffe_drv; do \
	  grep -q "^wrote build/layout/ffe/$$cell.gds" build/layout/ffe/ffe_drv.log && test -s build/layout/ffe/$$cell.gds || \
	    { grep -i "error" build/layout/ffe/ffe_drv.log; echo "layout: Magic wrote no ffe/$$cell.gds, see build/layout/ffe/ffe_drv.log"; exit 1; }; \
	done

# The blocks' own netlists, which the benches simulate. signoff extracts mux_pdrv's wiring with every spiral
# cut to its ends, and layout/extracted.py merges its fingers and puts the spirals back where their ends
# landed. signoff's flat extraction of ffe_drv, one device a finger and an emitter cell, is kept in
# build/layout/ffe/flat/, and layout/merge.py merges it.
layout: drawn
	rm -f build/layout/cut/mux_pdrv.spice build/layout/ffe/flat/ffe_drv.spice build/layout/ffe_drv.spice
	signoff extract signoff/mux_pdrv.toml -D view=cut -D block_netlist= -D spiral_netlist= mux_pdrv --to build/layout/cut
	$(PYTHON) layout/extracted.py --gds build/layout/cut/mux_pdrv.gds --wiring build/layout/cut/mux_pdrv.spice \
	  --device build/layout/spiral_device.spice --schematic build/xschem/mux_pdrv.spice --output build/layout/mux_pdrv.spice
	signoff extract signoff/ffe_drv.toml -D driver_netlist= ffe_drv --to build/layout/ffe/flat --out build/layout/ffe/extract
	$(PYTHON) layout/merge.py build/layout/ffe/flat/ffe_drv.spice build/layout/ffe_drv.spice --schematic build/xschem/ffe_drv.spice

# the driver bench and the lane at typical on signoff's flat extraction of ffe_drv, on its merged fingers alone,
# and on the merged netlist with the schematic's self-heating settings that every bench simulates, side by side
COMPARE := flat: fingers:build/compare/ffe_drv_fingers.spice merged:build/layout/ffe_drv.spice
compare-extraction: deps layout
	@mkdir -p build/compare
	$(PYTHON) layout/merge.py build/layout/ffe/flat/ffe_drv.spice build/compare/ffe_drv_fingers.spice
	@for item in $(COMPARE); do name=$${item%%:*}; netlist=$${item#*:}; \
	  for bench in driver lane; do \
	    signoff sim signoff/lane.toml $$bench --corner typical -D driver_netlist=$$netlist --out build/compare/$$name-$$bench \
	      >build/compare/$$name-$$bench.log 2>&1 & \
	  done; done; wait
	$(PYTHON) tools/compare_extraction.py build/compare $(foreach item,$(COMPARE),$(firstword $(subst :, ,$(item))))

# the drawn spiral's metal extracted with each layer as its own net, against the figures in minpex/spiral.py
.PHONY: spiral-layers
spiral-layers:
	@mkdir -p build/layout/layers
	$(PYTHON) -m minpex.spiral --layout build/layout/spiral_segments.tcl
	rm -f build/layout/layers/*.spice
	$(MAGIC) layout/spiral_layers.tcl </dev/null >build/layout/layers/magic.log 2>&1 || { cat build/layout/layers/magic.log; exit 1; }
	$(PYTHON) -m minpex.spiral --layers build/layout/layers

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

# the logic through the kit's ORFS flow into build/flow, one OpenROAD thread, about 17 minutes
flow:
	flow/run.sh

test: deps netlists layout
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# each npn13G2's dtemp from its mean power in a shorter typical lane run, written into cells/*.sch. The power
# run leaves the PRBS rows unmeasured, so signoff's status is ignored and tools/dtemp.py checks the raw file,
# which signoff's emptied run folder can't hold from an earlier run
.PHONY: dtemp
dtemp: deps netlists layout
	-LANE_POWER=1 signoff sim signoff/lane.toml lane --corner typical --out build/dtemp-lane
	$(PYTHON) tools/dtemp.py --raw build/dtemp-lane/spec/lane/typical/lane_prbs.raw --cells cells
