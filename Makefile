CELLS := preamp shaper discri trimdac comparator bias replica ctrl
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CONFIG := signoff/channel.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

NETLISTS := $(CELLS:%=build/xschem/%.spice)
LOGIC_SOURCES := rtl/wake_seq.sv rtl/trim_decoder.sv rtl/channel_logic.sv
SEQUENCER := build/rtl/channel_logic.vvp
TRIM_MAP := build/rtl/trim_map.spice

CROSSING_CONFIG := benches/crossings.toml
CROSSINGS := slow_cold_passives_low fast_hot_low slow_passives_low fast_cold_passives_low
CROSSING_BENCHES := wake function gain enc threshold psrr loops walk trim model agreement sleep power

.PHONY: all netlists rtl flow gates logic sim test unit signoff crossings trim-mismatch trim-firing trim-unit trim-wake plots layout clean compare-schematics schematic-png

all: netlists rtl layout gates

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@# xschem joins the bits of a bus pin with commas, which ngspice does not split in a port list
	sed -i '/^\*\*\.subckt \|^\*+ /s/,/ /g' $@

rtl: $(SEQUENCER) $(TRIM_MAP)

$(SEQUENCER): $(LOGIC_SOURCES) rtl/wake_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s channel_logic_cosim -o $@ rtl/wake_seq_cosim.sv $(LOGIC_SOURCES) $(SC_HD)/primitives.v $(SC_HD)/sky130_fd_sc_hd.v

# the decoder's own unit ranks, which the static benches take in place of the logic
$(TRIM_MAP): rtl/trim_decoder.sv scripts/trim_map_bench.sv scripts/trim_map.py
	@mkdir -p $(@D)
	iverilog -g2012 -s trim_map_bench -o build/rtl/trim_map.vvp scripts/trim_map_bench.sv rtl/trim_decoder.sv
	vvp -n build/rtl/trim_map.vvp > build/rtl/trim_map.log
	$(PYTHON) scripts/trim_map.py build/rtl/trim_map.log --output $@

# channel logic through the stock OpenROAD flow, then as kit cells for the sleep and power benches
SC_HD_REF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
FLOW_NETLIST := build/flow/results/sky130hd/channel_logic/base/6_final.v
FLOW_DB := $(dir $(FLOW_NETLIST))6_final.odb
GATES := build/gate/channel_logic.spice
GATES_PORTS := clk rst_n en $(foreach bit,4 3 2 1 0,trim$(bit)) bias_en boost hold_pre hold_shp hold_cpl ready \
  $(foreach unit,$(shell seq 0 30),unit_on$(unit))

flow: $(FLOW_NETLIST)

$(FLOW_NETLIST): $(LOGIC_SOURCES) flow/config.mk flow/constraint.sdc flow/run.sh flow/slack.tcl scripts/flow_figures.py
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

# the other leaves as plain subcircuits, so that the preamplifier's own benches hold no cell without a layout;
# only the port list's continuations are uncommented, because a bus pin's *.ipin comment has its own
build/layout/leaves.spice: $(LEAVES:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	awk '/^\*\*\.subckt /{header = 1; sub(/^\*\*/, ""); print; next} header && /^\*\+ /{sub(/^\*/, ""); print; next} \
	  {header = 0} /^\*\*\.ends/{print ".ends"; next} /^\.end$$/{next} {print}' $^ > $@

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

# every bench with a row at the crossings, outside CI; the table is recorded in doc/
# a missed row must not stop the sweep, so the status of signoff sim is left to the table
# each run of a bench at a crossing has its own output folder, so the four crossings run side by side in one tree
crossings: all
	@rm -rf build/crossings
	@for crossing in $(CROSSINGS); do \
	  ( for bench in $(CROSSING_BENCHES); do \
	    run=build/crossings/$$bench.$$crossing; mkdir -p $$run; echo "$$bench at $$crossing"; \
	    signoff sim --out $$run/signoff $(CROSSING_CONFIG) $$bench --corner $$crossing > $$run/sim.log 2>&1; \
	    cp $$run/signoff/spec/table.md $$run/ 2>/dev/null; \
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

# unit current mismatch of the trim DAC's units over fixed-seed samples at tt, outside CI
UNIT_SAMPLES := 5

trim-unit: netlists
	signoff sim -j 1 $(DATASHEET_CONFIG) trim_unit --corner tt --samples $(UNIT_SAMPLES) > build/trim_unit.log 2>&1 || true
	@grep -q '^trim_unit tt mismatch: .*unit_stack_sigma_pct=' build/trim_unit.log || { tail -5 build/trim_unit.log; exit 1; }
	{ echo "generated by make trim-unit from benches/trim_unit.sp at tt, $(UNIT_SAMPLES) samples of 155 units each, commit $$(git rev-parse --short HEAD)"; \
	  echo "stack: W 1, L 20 um, four in series (thermometer unit); single: W 2, L 8 um (binary unit before it)"; \
	  echo "values over the samples, min..max, each sample's sigma about its own mean of 155 units"; \
	  sed -n 's/^trim_unit tt mismatch: //p' build/trim_unit.log | tr ',' '\n' | sed 's/^ *//'; } > doc/trim_unit.txt
	@cat doc/trim_unit.txt

# threshold 3 us after en at codes 0 and 31 against an awake channel at every corner, outside CI
TRIM_WAKE_CORNERS := tt,ss_cold,ff_hot,ff_cold

trim-wake: all
	signoff sim -j 2 $(DATASHEET_CONFIG) trim_wake --corner $(TRIM_WAKE_CORNERS) > build/trim_wake.log 2>&1 || true
	@test $$(grep -c '^trim_wake [a-z_]*: .*trim_wake_fc=' build/trim_wake.log) -eq 4 || { tail -5 build/trim_wake.log; exit 1; }
	{ echo "generated by make trim-wake from benches/trim_wake.sp (leaf schematics, the preamplifier extracted), commit $$(git rev-parse --short HEAD)"; \
	  echo "error_code*_fc: awake minus woken dp - dn at 3.1 us (3 us after en) over the awake channel's gain; line_*_mv: unit gate line, woken minus awake"; \
	  grep '^trim_wake [a-z_]*: ' build/trim_wake.log | sed 's/base[0-9]*=[^,]*, //g; s/peak[0-9]*=[^,]*, //g; s/[a-z0-9]*_3us=[^,]*, //g; s/line[0-9]*_\(high\|low\)=[^,]*, //g'; } > doc/trim_wake.txt
	@cat doc/trim_wake.txt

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
