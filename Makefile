# Jinpeak channel build

LEAVES := jp_csa jp_ota jp_bias jp_pdh_core
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1v80_27C
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: all netlist rtl test check clean

all: netlist rtl
	signoff sim signoff/jinpeak.toml function --corner $(CORNER)

netlist: $(NETLISTS)

rtl: build/jp_ctrl.vvp

# Netlist one leaf as a subcircuit
build/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# Compile the controller for d_cosim
build/jp_ctrl.vvp: rtl/jp_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -s jp_ctrl -o $@ $< \
		-l $(CELL_VERILOG)/primitives.v -l $(CELL_VERILOG)/sky130_fd_sc_hd.v

test:
	python3 -m pytest -q tests

check: netlist rtl test
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
