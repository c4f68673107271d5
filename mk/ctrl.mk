# Test controller synthesis

CTRL_DIR := $(BUILD)/ctrl
CTRL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: ctrl
all: ctrl
ctrl: $(CTRL_DIR)/gruldo_ctrl.v $(CTRL_DIR)/gruldo_ctrl.json $(CTRL_DIR)/gruldo_ctrl.spice

# Synthesise to sky130_fd_sc_hd
# The script reads the Liberty file through a link, because ys scripts cannot expand PDK_ROOT.
# abc can hang with a long TMPDIR, so it is pinned to /tmp.
$(CTRL_DIR)/gruldo_ctrl.v $(CTRL_DIR)/gruldo_ctrl.json &: rtl/gruldo_ctrl.sv synth/gruldo_ctrl.ys
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(@D)
	ln -sf $(CTRL_LIB) $(CTRL_DIR)/
	TMPDIR=/tmp yosys -q -l $(CTRL_DIR)/yosys.log synth/gruldo_ctrl.ys

# Convert to transistor SPICE
$(CTRL_DIR)/gruldo_ctrl.spice: $(CTRL_DIR)/gruldo_ctrl.json scripts/netlist_to_spice.py
	python3 scripts/netlist_to_spice.py --json $< --cells $(CTRL_CELLS) --top gruldo_ctrl -o $@

# Write the controller states for operating-point benches
CTRL_MODES := normal loop
ctrl: $(CTRL_MODES:%=$(CTRL_DIR)/state_%.spice)
$(CTRL_DIR)/state_%.spice: $(CTRL_DIR)/gruldo_ctrl.spice scripts/ctrl_state.py scripts/netlist_to_spice.py
	python3 scripts/ctrl_state.py --spice $< --prefix xdut.xctrl --mode $* -o $@

# The benches that shift a key start the controller in normal mode from initial conditions
ctrl: $(CTRL_DIR)/start_normal.spice
$(CTRL_DIR)/start_normal.spice: $(CTRL_DIR)/gruldo_ctrl.spice scripts/ctrl_state.py scripts/netlist_to_spice.py
	python3 scripts/ctrl_state.py --spice $< --prefix xdut.xctrl --mode normal --ic -o $@

# The offset bench switches offset mode on between two operating points of one sample
ctrl: $(CTRL_DIR)/state_offset_switch.spice
$(CTRL_DIR)/state_offset_switch.spice: $(CTRL_DIR)/gruldo_ctrl.spice scripts/ctrl_state.py scripts/netlist_to_spice.py
	python3 scripts/ctrl_state.py --spice $< --prefix xdut.xctrl --mode normal --switch offset_en -o $@

# Simulate the controller in Icarus
.PHONY: ctrl-bench ctrl-reset ctrl-flow
ctrl-bench ctrl-reset: $(CTRL_DIR)/gruldo_ctrl.v
	python3 scripts/ctrl_sim.py $(@:ctrl-%=%)

# Place and route the controller with the stock OpenROAD flow
ctrl-flow:
	python3 scripts/ctrl_flow.py
