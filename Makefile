# Gruldo build
SHELL := /bin/bash
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
XSCHEM_FLAGS := -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists clean
all: netlists

netlists: $(NETLISTS)

# Netlist one leaf cell
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem $(XSCHEM_FLAGS) -o $(abspath $(@D)) -N $(notdir $@) $(notdir $<) >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

-include mk/*.mk

clean:
	rm -rf $(BUILD)
