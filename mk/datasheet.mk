# Datasheet tables and plots

DATASHEET_RUNS := $(BUILD)/datasheet
SIGNOFF_SPEC := $(BUILD)/signoff

.PHONY: datasheet startup-plot loop-plot psrr-plot

# Fill the datasheet's tables from the last sign-off runs of the regulator and the drawn cells
DRAWN_CONFIGS := core pass ladder pgcomp analog
datasheet:
	python3 scripts/datasheet.py \
	  --source signoff/gruldo.toml $(SIGNOFF_SPEC)/gruldo/spec/values.csv \
	  $(foreach config,$(DRAWN_CONFIGS),--source signoff/$(config).toml $(SIGNOFF_SPEC)/$(config)/spec/values.csv) \
	  --pending signoff/pending --doc doc/datasheet.rst

# Start up at tt and plot the supply, output, power good and bias
startup-plot: all
	signoff sim signoff/gruldo.toml startup --corner tt --samples 0 -j 1 --out $(DATASHEET_RUNS)/startup
	python3 scripts/plots.py startup $(DATASHEET_RUNS)/startup/spec/startup/tt/startup.dat -o doc/startup_tt.png \
	  --title "Start-up on a 10 us ramp, tt, $(PLOT_VIEW)"

# Open the loop at tt at both loads and plot its gain
loop-plot: all
	signoff sim signoff/gruldo.toml loop --corner tt --samples 0 -j 2 --at iload=50u,5m --out $(DATASHEET_RUNS)/loop
	python3 scripts/plots.py loop $(DATASHEET_RUNS)/loop/spec/loop/tt_iload_50u/loop.dat \
	  $(DATASHEET_RUNS)/loop/spec/loop/tt_iload_5m/loop.dat --labels "50 uA" "5 mA" -o doc/loop_gain_tt.png \
	  --title "Loop gain, tt, $(PLOT_VIEW)"

# Plot the supply rejection at tt and 5 mA
psrr-plot: all
	signoff sim signoff/gruldo.toml psrr --corner tt --samples 0 -j 1 --out $(DATASHEET_RUNS)/psrr
	python3 scripts/plots.py psrr $(DATASHEET_RUNS)/psrr/spec/psrr/tt/psrr.dat -o doc/psrr_tt.png \
	  --title "Supply rejection at 5 mA, tt, $(PLOT_VIEW)"

# Read vout from -20 to 100 C before and after one trim at 27 C, ten samples at tt, and plot them
TRIM_PLOT_SAMPLES := 10
.PHONY: trim-plot
trim-plot: all
	signoff sim signoff/crossings/gruldo_crossings.toml trim_curve --corner tt --samples $(TRIM_PLOT_SAMPLES) -j 2 \
	  --out $(DATASHEET_RUNS)/trim
	python3 scripts/plots.py trim $(DATASHEET_RUNS)/trim/spec/trim_curve/tt_sample_*/curve.dat -o doc/trim_tt.png \
	  --title "Trim at 27 C, $(TRIM_PLOT_SAMPLES) samples, tt, $(PLOT_VIEW), reference schematic"
