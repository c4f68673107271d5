# Crossings, slow ramp and supply dip

CROSS_CONFIG := signoff/crossings/gruldo_crossings.toml
CROSS_DIR := $(BUILD)/crossings
CROSSINGS := ss_cold_low_rc ss_hot_low_supply ff_hot_low_supply ff_hot_high_rc ff_cold_low_supply
CROSS_BENCHES := startup loop step psrr offset dc
CROSS_RUNS := $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSS_BENCHES),$(CROSS_DIR)/$(crossing)/$(bench).rc))

.PHONY: crossings crossing-runs supply-ramp supply-dip

# Run every bench at every crossing, three at a time, and tabulate
crossings: all
	rm -rf $(CROSS_DIR)
	$(MAKE) -j3 crossing-runs
	python3 scripts/crossing_table.py --config $(CROSS_CONFIG) --runs $(CROSS_DIR) \
	  --crossings $(CROSSINGS) --benches $(CROSS_BENCHES) -o $(CROSS_DIR)/table.rst

crossing-runs: $(CROSS_RUNS)

# Run one bench at one crossing
# A missed row makes signoff exit non-zero, so the exit code is kept for the table and make goes on.
$(CROSS_DIR)/%.rc:
	@mkdir -p $(@D)
	@echo "signoff sim $(CROSS_CONFIG) $(notdir $*) --corner $(notdir $(@D)) --samples 0 -j 1 --out $(CROSS_DIR)/$*" > $(CROSS_DIR)/$*.cmd
	@echo "crossings: $*"
	@signoff sim $(CROSS_CONFIG) $(notdir $*) --corner $(notdir $(@D)) --samples 0 -j 1 --out $(CROSS_DIR)/$* \
	  > $(CROSS_DIR)/$*.log 2>&1; echo $$? > $@

# Start up on a 1 ms supply ramp at tt
supply-ramp: all
	signoff sim $(CROSS_CONFIG) ramp --corner tt --samples 0 -j 1 --out $(BUILD)/supply/ramp

# Dip the supply to 1.2 V for 20 us at tt, at both loads
supply-dip: all
	signoff sim $(CROSS_CONFIG) dip --corner tt --samples 0 -j 2 --at iload=50u,5m --out $(BUILD)/supply/dip

# The loop probe runs in plain ngspice, which finds the project through ROOT as signoff's benches do
loop-probe: export ROOT := $(CURDIR)
