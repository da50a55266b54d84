# Jinpeak channel build

LEAVES := jp_csa jp_ota jp_bias jp_pdh_core jp_csa_margin jp_bias_margin
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1v80_27C
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0 -s jp_ctrl
CELL_MODELS := -l $(CELL_VERILOG)/primitives.v -l $(CELL_VERILOG)/sky130_fd_sc_hd.v
BENCH_CONTROLLERS := build/jp_ctrl_wake1us.vvp build/jp_ctrl_refresh5us.vvp build/jp_ctrl_wake1us_refresh2us.vvp
FLOW_RESULTS := build/flow/results/sky130hd/jp_ctrl/base

.PHONY: all netlist rtl logic layout flow layout-png plots spectrum test check clean

all: netlist rtl
	signoff sim signoff/jinpeak.toml function --corner $(CORNER)

netlist: $(NETLISTS)

rtl: build/jp_ctrl.vvp $(BENCH_CONTROLLERS)

layout: build/layout/jp_pdh_core.gds

flow: build/jp_ctrl_routed.spice

# Netlist one leaf as a subcircuit
build/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# Compile the controller for d_cosim
build/jp_ctrl.vvp: rtl/jp_ctrl.sv
	@mkdir -p build
	$(IVERILOG) -o $@ $< $(CELL_MODELS)

# Compile a copy that wakes 1 us after ENABLE, for benches that start from an active operating point
build/jp_ctrl_wake1us.vvp: rtl/jp_ctrl.sv
	@mkdir -p build
	$(IVERILOG) -P jp_ctrl.WAKE_MIN=20 -o $@ $< $(CELL_MODELS)

# Compile a copy that refreshes after 5 us of idle track, for benches that watch OUT in many resets
build/jp_ctrl_refresh5us.vvp: rtl/jp_ctrl.sv
	@mkdir -p build
	$(IVERILOG) -P jp_ctrl.REFRESH_CYCLES=100 -o $@ $< $(CELL_MODELS)

# Compile a copy that wakes after 1 us and refreshes after 2 us of idle track, for the blind window
build/jp_ctrl_wake1us_refresh2us.vvp: rtl/jp_ctrl.sv
	@mkdir -p build
	$(IVERILOG) -P jp_ctrl.WAKE_MIN=20 -P jp_ctrl.REFRESH_CYCLES=40 -o $@ $< $(CELL_MODELS)

# Run the controller's logic bench against its reference model
logic:
	python3 -m jinpeak.logic --out build/logic

# Draw the peak detector core with the kit's Magic generators
build/layout/jp_pdh_core.gds: layout/jp_pdh_core.tcl
	@rm -rf build/layout; mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > build/layout.log 2>&1 \
		|| { tail -20 build/layout.log; exit 1; }
	@grep '^jp_pdh_core:' build/layout.log
	@test -f $@

# Route the controller with the kit's stock flow
$(FLOW_RESULTS)/6_final_power.v: rtl/jp_ctrl.sv flow/jp_ctrl.sh flow/config.mk flow/constraint.sdc flow/post_final.tcl
	@rm -rf build/flow
	flow/jp_ctrl.sh build/flow || { rm -f $@; exit 1; }

# Routed controller at transistor level, for the power bench
build/jp_ctrl_routed.spice: $(FLOW_RESULTS)/6_final_power.v jinpeak/routed.py
	python3 -m jinpeak.routed $< $@

# Picture of the core for the documentation
layout-png: build/layout/jp_pdh_core.gds
	$(PYTHON_EXE) layout/png.py $< doc/jp_pdh_core.png 900

# Datasheet curves from the benches at the three corners
PLOT_CORNERS := tt_1v80_27C,ss_1v62_m20C,ff_1v98_85C

plots: netlist rtl layout
	python3 -m pip install -q --disable-pip-version-check matplotlib
	signoff sim signoff/jinpeak.toml linearity wakeup channel_model --corner $(PLOT_CORNERS) --out build/plots
	python3 -m jinpeak.plots build/plots doc

# Model a long spectrum of three lines at four rates from the model's block runs at one corner
spectrum: netlist rtl layout
	signoff sim signoff/jinpeak.toml channel_model --corner $(CORNER) -j 2 --out build/spectrum/run
	python3 -m jinpeak.spectrum build/spectrum/run/spec/channel_model/$(CORNER)/model.json build/spectrum

test:
	python3 -m pytest -q tests

check: netlist rtl layout flow test
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
