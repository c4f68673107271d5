# Verilog-A model

MODEL_DIR := $(BUILD)/model

.PHONY: model model-plot
all: model
model: $(MODEL_DIR)/gruldo.osdi

# Compile for ngspice
$(MODEL_DIR)/gruldo.osdi: model/gruldo.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# Step the load at tt, model against transistors
model-plot: all
	signoff sim signoff/gruldo.toml model --corner tt --out $(MODEL_DIR)/plot
	python3 scripts/plots.py model-step $(MODEL_DIR)/plot/spec/model/tt -o doc/step_model_tt.png \
	  --title "Load step 50 uA to 5 mA in 100 ns, tt" --transistors "transistors (extracted core, pass device and ladder)"
