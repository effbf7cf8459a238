CELLS := preamp shaper discri trimdac comparator bias replica ctrl
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CONFIG := signoff/channel.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQUENCER := build/rtl/wake_seq.vvp

CROSSING_CONFIG := benches/crossings.toml
CROSSINGS := slow_cold fast_hot_low slow_passives_low fast_passives_high
CROSSING_BENCHES := gain loops walk trim sleep power

.PHONY: all netlists rtl flow gates logic sim test unit signoff crossings trim-mismatch trim-firing plots layout clean compare-schematics schematic-png

all: netlists rtl layout gates

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

rtl: $(SEQUENCER)

$(SEQUENCER): rtl/wake_seq.sv rtl/wake_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s wake_seq_cosim -o $@ rtl/wake_seq_cosim.sv rtl/wake_seq.sv $(SC_HD)/primitives.v $(SC_HD)/sky130_fd_sc_hd.v

# sequencer through the stock OpenROAD flow, then as kit cells for the sleep and power benches
SC_HD_REF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
FLOW_NETLIST := build/flow/results/sky130hd/wake_seq/base/6_final.v
FLOW_DB := $(dir $(FLOW_NETLIST))6_final.odb
GATES := build/gate/wake_seq.spice
GATES_PORTS := clk rst_n en bias_en boost hold_pre hold_shp hold_cpl ready

flow: $(FLOW_NETLIST)

$(FLOW_NETLIST): rtl/wake_seq.sv flow/config.mk flow/constraint.sdc flow/run.sh flow/slack.tcl scripts/flow_figures.py
	flow/run.sh build/flow

gates: $(GATES)

# the same cells by master as in 6_final.v, or the netlist is removed
$(GATES): $(FLOW_NETLIST) flow/gates.tcl
	@mkdir -p $(@D)
	FLOW_DB=$(FLOW_DB) CDL_MASTERS=$(SC_HD_REF)/cdl/sky130_fd_sc_hd.cdl GATES_OUTPUT=$@ \
	  GATES_SUBCKT=sequencer_gates GATES_PORTS="$(GATES_PORTS)" \
	  openroad -no_init -no_splash -exit flow/gates.tcl > $(@D)/gates.log 2>&1 || { tail -20 $(@D)/gates.log; rm -f $@; exit 1; }
	sed -n 's/^ *\(sky130_fd_sc_hd__[a-z0-9_]*\) .*/\1/p' $(FLOW_NETLIST) | sort > $(@D)/verilog_masters
	grep -o 'sky130_fd_sc_hd__[a-z0-9_]*$$' $@ | sort > $(@D)/cdl_masters
	cmp -s $(@D)/verilog_masters $(@D)/cdl_masters || { diff $(@D)/verilog_masters $(@D)/cdl_masters | head; rm -f $@; exit 1; }

# self-checking bench around the channel model and the reset test, RTL and gates
logic: $(FLOW_NETLIST)
	$(PYTHON) scripts/logic_bench.py

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LEAVES := $(filter-out preamp,$(CELLS))

layout: build/layout/preamp.gds build/layout/leaves.spice

# the other leaves as plain subcircuits, so that the preamplifier's own benches hold no cell without a layout
build/layout/leaves.spice: $(LEAVES:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ > $@

build/layout/preamp.gds: layout/preamp.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/preamp.tcl </dev/null > build/layout/preamp.log 2>&1 || { tail -20 build/layout/preamp.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/preamp.log; echo "magic wrote no layout"; exit 1; }

# the main job: the whole channel at typical
sim: all
	signoff sim $(CONFIG) function --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff lock
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# every configuration is run whole, even after one fails
test: all unit
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo "Open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d'; exit $$status

# each block's shortest bench at the crossings, outside CI; the table is recorded in doc/
# a missed row must not stop the sweep, so the status of signoff sim is left to the table
# every crossing runs its benches in turn in its own copy of the tree, because a bench's run folder is
# emptied by its next signoff sim, and the crossings run side by side
crossings: all
	@rm -rf build/crossings
	@for crossing in $(CROSSINGS); do \
	  tree=build/crossings/tree.$$crossing; mkdir -p $$tree; \
	  tar -c --exclude=./build/signoff --exclude=./build/crossings --exclude=./.git . | tar -x -C $$tree; \
	  ( cd $$tree && for bench in $(CROSSING_BENCHES); do \
	    run=$(CURDIR)/build/crossings/$$bench.$$crossing; mkdir -p $$run; echo "$$bench at $$crossing"; \
	    signoff sim $(CROSSING_CONFIG) $$bench --corner $$crossing > $$run/sim.log 2>&1; \
	    cp build/signoff/crossings.sim.$$bench/spec/table.md $$run/ 2>/dev/null; \
	  done ) & \
	done; wait
	$(PYTHON) scripts/crossings.py $(CROSSING_CONFIG) build/crossings $(CROSSING_BENCHES) > doc/crossings.rst
	@cat doc/crossings.rst

# largest trim step and span over the fixed-seed mismatch samples at tt, outside CI; a record that gates nothing
TRIM_SAMPLES := 30

trim-mismatch: all
	rm -rf build/signoff/channel.sim.trim
	signoff sim -j 3 $(CONFIG) trim --corner tt --samples $(TRIM_SAMPLES) > build/trim_mismatch.log 2>&1 || true
	{ echo "generated by make trim-mismatch (scripts/trim_mismatch.py) from the trim bench at tt, commit $$(git rev-parse --short HEAD)"; \
	  $(PYTHON) scripts/trim_mismatch.py build/signoff/channel.sim.trim/spec/trim --corner tt --samples $(TRIM_SAMPLES); } > doc/trim_mismatch.txt
	@cat doc/trim_mismatch.txt

# the trim bench's interpolated firing charges against a bisection at every code, at the sign-off corners and in a
# few mismatch samples at tt, outside CI; every code must agree within 0.0001 fC
TRIM_FIRING_CORNERS := tt,ss_cold,ff_hot,ff_cold
TRIM_FIRING_SAMPLES := 3
TRIM_FIRING_RUN := build/trim_firing

trim-firing: all
	rm -rf $(TRIM_FIRING_RUN)
	signoff sim -j 3 --out $(TRIM_FIRING_RUN) --at trim_full=1 --samples $(TRIM_FIRING_SAMPLES) $(CONFIG) trim \
	  --corner $(TRIM_FIRING_CORNERS) > build/trim_firing.log 2>&1 || true
	@status=0; { echo "generated by make trim-firing (scripts/trim_firing.py) from the trim bench with trim_full=1, commit $$(git rev-parse --short HEAD)"; \
	  $(PYTHON) scripts/trim_firing.py $(TRIM_FIRING_RUN)/spec/trim/*/ || status=$$?; } > doc/trim_firing.txt; \
	cat doc/trim_firing.txt; exit $$status

# the datasheet's curves, outside CI; each run folder is emptied by its own signoff sim
DATASHEET_CONFIG := benches/datasheet.toml
DATASHEET_CORNERS := tt,ss_cold,ff_hot

plots: all
	signoff sim -j 2 $(DATASHEET_CONFIG) pulse --corner tt
	signoff sim -j 2 $(DATASHEET_CONFIG) enc_cdet --corner $(DATASHEET_CORNERS)
	signoff sim -j 2 $(DATASHEET_CONFIG) trim --corner $(DATASHEET_CORNERS)
	signoff sim -j 2 $(DATASHEET_CONFIG) recovery --corner $(DATASHEET_CORNERS)
	signoff sim $(DATASHEET_CONFIG) wake --corner tt
	$(PYTHON) scripts/plots.py build/signoff doc

# netlists of the schematics against a saved set, for example after a redraw
compare-schematics: netlists
	@test -n "$(REF)" || { echo "usage: make compare-schematics REF=folder-of-saved-netlists"; exit 1; }
	$(PYTHON) scripts/compare_schematics.py $(REF) build/xschem $(CELLS)

schematic-png: doc/preamp_schematic.png

doc/preamp_schematic.png: xschem/preamp.sch scripts/schematic_png.sh
	sh scripts/schematic_png.sh $< $@

clean:
	rm -rf build

# records of the channel model, outside CI; the results are written into doc/model.rst
# the threshold sigma is the threshold bench's figure from the run named in the README
MODEL_RUN := build/signoff/channel.sim.model/spec/model/tt
ENC_RUN := build/signoff/channel.sim.enc/spec
THRESHOLD_SIGMA_FC ?= 0.069

.PHONY: model-records

model-records: all
	signoff sim $(CONFIG) model --corner tt
	signoff sim $(CONFIG) enc --corner tt
	$(PYTHON) scripts/model_records.py --params $(MODEL_RUN)/model_params.txt --enc $(ENC_RUN)/values.csv \
	  --sigma-fc $(THRESHOLD_SIGMA_FC) --page doc/model.rst
