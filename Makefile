# Gruldo build
SHELL := /bin/bash
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
XSCHEM_FLAGS := -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
PLOT_VIEW := extracted analog macro

.PHONY: all netlists test step-plot loop-probe clean
all: netlists

netlists: $(NETLISTS)

# Netlist one leaf cell
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem $(XSCHEM_FLAGS) -o $(abspath $(@D)) -N $(notdir $@) $(notdir $<) >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

-include mk/*.mk

# Run the tests
test:
	python3 -m pytest -v tests

# Step loads at tt and plot vout
step-plot: all
	signoff sim signoff/gruldo.toml step --corner tt
	python3 scripts/plots.py step $(BUILD)/signoff/gruldo.sim.step/spec/step/tt/step.dat -o doc/step_tt.png \
	  --title "Load steps 50 uA to 5 mA, tt, $(PLOT_VIEW)"

# Compare the loop bench with a probe in the normal-mode loop, at tt
loop-probe: all
	cd benches && ngspice -b loop_probe.sp | grep normal-mode

clean:
	rm -rf $(BUILD)
