SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/luzsh.toml

.PHONY: all check conv signoff test model model-samples budget iip2-cross lo-sweep crossings iq-crossings datasheet-plots datasheet-pair-plot datasheet-rx-plot layout layout-png extract

all: model
	$(SIGNOFF) validate $(CONFIG)
	$(SIGNOFF) validate $(IQ_CONFIG)
	$(SIGNOFF) validate $(RX_CONFIG)
	$(PYTHON) -m compileall -q luzsh_measure luzsh_model

check: all
	$(PYTHON) -m unittest discover -s tests -v

conv: all
	$(SIGNOFF) sim $(CONFIG) conv --corner tt

# Every configuration runs whole, and a FAIL or ERROR from any fails.
SIGNOFF_JOBS ?= 8
IQ_CONFIG := signoff/luzsh_iq.toml
RX_CONFIG := signoff/luzsh_rx.toml

signoff: all extract
	status=0; \
	$(SIGNOFF) run signoff/luzsh_core.toml -j $(SIGNOFF_JOBS) || status=1; \
	$(SIGNOFF) run $(CONFIG) -j $(SIGNOFF_JOBS) || status=1; \
	$(SIGNOFF) run $(IQ_CONFIG) -j $(SIGNOFF_JOBS) || status=1; \
	$(SIGNOFF) run $(RX_CONFIG) -j $(SIGNOFF_JOBS) || status=1; \
	exit $$status

test: check signoff

# behavioural model
VERILATOR ?= verilator
MODEL_DIR := build/model
MODEL := $(MODEL_DIR)/luzsh_mixer_model
MODEL_SOURCES := model/luzsh_args_pkg.sv model/luzsh_mixer_pkg.sv model/luzsh_mixer_model.sv

model: $(MODEL)

# gcc 12 miscompiles under -march=native on some hosts, so the build stops if the
# generated makefile or the environment would pass it.
$(MODEL): $(MODEL_SOURCES)
	rm -rf $(MODEL_DIR)
	mkdir -p $(MODEL_DIR)
	$(VERILATOR) --cc --exe --main -Wall --quiet-stats --top-module luzsh_mixer_model \
		--Mdir $(MODEL_DIR) -o luzsh_mixer_model $(MODEL_SOURCES)
	@if $(MAKE) -s -n -C $(MODEL_DIR) -f Vluzsh_mixer_model.mk | grep -q -e -march=native; then \
		echo "the model's compile flags hold -march=native"; exit 1; fi
	$(MAKE) -s -j 2 -C $(MODEL_DIR) -f Vluzsh_mixer_model.mk

# Sweeps and crossings run outside CI. Each signoff sim call below uses at
# most SIM_JOBS cores, and the calls run one after the other.
SIM_JOBS ?= 2
SWEEP_TABLE := $(PYTHON) design/sweep_table.py

# LO power available per phase, -6 to +2 dBm in 2 dB steps, as open-circuit
# amplitudes from 50 ohm (V = sqrt(8 x 50 ohm x P))
LO_CORNERS := tt,ss_hot,ff_hot
LO_AMPLITUDES := 0.317,0.399,0.502,0.632,0.796
LO_OUT := build/lo_sweep

# A missed row makes signoff sim exit non-zero, so its status is left to the
# table, which fails on any run that printed no figure.
lo-sweep: all
	mkdir -p $(LO_OUT)
	$(SIGNOFF) sim $(CONFIG) conv --corner $(LO_CORNERS) --at lo_amp=$(LO_AMPLITUDES) \
		-j $(SIM_JOBS) --out $(LO_OUT)/conv 2>&1 | tee $(LO_OUT)/conv.log
	$(SIGNOFF) sim $(CONFIG) headroom --schematic --corner $(LO_CORNERS) --at lo_amp=$(LO_AMPLITUDES) \
		-j $(SIM_JOBS) --out $(LO_OUT)/headroom 2>&1 | tee $(LO_OUT)/headroom.log
	@echo
	@$(SWEEP_TABLE) lo-power --corners $(LO_CORNERS) --amplitudes $(LO_AMPLITUDES) \
		--window-corner ss_hot $(LO_OUT)/conv.log $(LO_OUT)/headroom.log

CROSSINGS := design/luzsh_crossings.toml
CROSSING_CORNERS := ss_hot_bcs,ss_cold_bcs,ff_cold_lv
CROSSING_OUT := build/crossings

crossings: all
	$(SIGNOFF) validate $(CROSSINGS)
	mkdir -p $(CROSSING_OUT)
	$(SIGNOFF) sim $(CROSSINGS) conv --corner $(CROSSING_CORNERS) \
		-j $(SIM_JOBS) --out $(CROSSING_OUT)/conv 2>&1 | tee $(CROSSING_OUT)/conv.log
	$(SIGNOFF) sim $(CROSSINGS) idle --samples 0 --corner $(CROSSING_CORNERS) \
		-j $(SIM_JOBS) --out $(CROSSING_OUT)/idle 2>&1 | tee $(CROSSING_OUT)/idle.log
	$(SIGNOFF) sim $(CROSSINGS) startup --corner $(CROSSING_CORNERS) --at tramp=1e-6,1e-3 \
		-j $(SIM_JOBS) --out $(CROSSING_OUT)/startup 2>&1 | tee $(CROSSING_OUT)/startup.log
	$(SIGNOFF) sim $(CROSSINGS) headroom --schematic --corner $(CROSSING_CORNERS) \
		-j $(SIM_JOBS) --out $(CROSSING_OUT)/headroom 2>&1 | tee $(CROSSING_OUT)/headroom.log
	@echo
	@$(SWEEP_TABLE) crossings --corners $(CROSSING_CORNERS) --ramps 1e-6,1e-3 \
		$(CROSSING_OUT)/conv.log $(CROSSING_OUT)/idle.log $(CROSSING_OUT)/startup.log $(CROSSING_OUT)/headroom.log

# The pair's LO power available per phase, 0 to +5 dBm in 1 dB steps. Its
# interpolator loads every LO pin with about 0.8 pF, so it needs more LO than
# the single channel. The gate window comes from the single channel's gate
# amplitude at the edges of its stack window at ss_hot (-3.9 and -0.4 dBm).
# iq_conv carries a mismatch row, so --samples 0 keeps the sweep to the corners.
IQ_LO_CORNERS := tt,ss_hot,ff_hot
IQ_LO_AMPLITUDES := 0.632,0.710,0.796,0.893,1.002,1.125
EDGE_CORNER := ss_hot
EDGE_AMPLITUDES := 0.404,0.604
IQ_LO_OUT := build/iq_lo_sweep

.PHONY: iq-lo-sweep rf-impedance

iq-lo-sweep: all extract
	mkdir -p $(IQ_LO_OUT)
	$(SIGNOFF) sim signoff/luzsh_iq.toml iq_conv --samples 0 --corner $(IQ_LO_CORNERS) --at lo_amp=$(IQ_LO_AMPLITUDES) \
		-j $(SIM_JOBS) --out $(IQ_LO_OUT)/iq_conv 2>&1 | tee $(IQ_LO_OUT)/iq_conv.log
	$(SIGNOFF) sim $(CONFIG) rf_input --corner $(EDGE_CORNER) --at lo_amp=$(EDGE_AMPLITUDES) \
		-j $(SIM_JOBS) --out $(IQ_LO_OUT)/edges 2>&1 | tee $(IQ_LO_OUT)/edges.log
	@echo
	@$(SWEEP_TABLE) iq-lo-power --corners $(IQ_LO_CORNERS) --amplitudes $(IQ_LO_AMPLITUDES) \
		--edge-corner $(EDGE_CORNER) --edge-amplitudes $(EDGE_AMPLITUDES) \
		$(IQ_LO_OUT)/iq_conv.log $(IQ_LO_OUT)/edges.log

# Differential input impedance at RFP/RFN with the LO on, at each product's
# bench LO power
RF_CORNERS := tt,ss_hot,ff_cold
RF_OUT := build/rf_impedance

rf-impedance: all extract
	mkdir -p $(RF_OUT)
	$(SIGNOFF) sim $(CONFIG) rf_input --corner $(RF_CORNERS) \
		-j $(SIM_JOBS) --out $(RF_OUT)/rf_input 2>&1 | tee $(RF_OUT)/rf_input.log
	$(SIGNOFF) sim signoff/luzsh_iq.toml iq_rf_input --corner $(RF_CORNERS) \
		-j $(SIM_JOBS) --out $(RF_OUT)/iq_rf_input 2>&1 | tee $(RF_OUT)/iq_rf_input.log
	@echo
	@$(SWEEP_TABLE) rf-impedance --corners $(RF_CORNERS) $(RF_OUT)/rf_input.log $(RF_OUT)/iq_rf_input.log

# the pair's conversion bench at the same crossings
IQ_CROSSINGS := design/luzsh_iq_crossings.toml

iq-crossings: all extract
	$(SIGNOFF) validate $(IQ_CROSSINGS)
	mkdir -p $(CROSSING_OUT)
	$(SIGNOFF) sim $(IQ_CROSSINGS) iq_conv --corner $(CROSSING_CORNERS) \
		-j $(SIM_JOBS) --out $(CROSSING_OUT)/iq_conv 2>&1 | tee $(CROSSING_OUT)/iq_conv.log

# The model's 30 mismatch samples at tt, which the budget and the cross-check
# read. make budget iip2-cross runs them once for both.
MODEL_SAMPLES := build/model_samples

model-samples: all extract
	mkdir -p $(MODEL_SAMPLES)
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 30 -j $(SIM_JOBS) --out $(MODEL_SAMPLES) \
		2>&1 | tee $(MODEL_SAMPLES).log

# Error budget of IIP2 and offset: each imbalance term alone at 3 sigma, all
# together, and the worst sample's terms
budget: model-samples
	$(PYTHON) -m luzsh_model.budget $(MODEL_SAMPLES) -j $(SIM_JOBS) | tee build/budget.txt

# Two-tone IIP2 of the whole mixer on transistors for the model's five worst
# samples at tt, both RF polarities in one deck. The cross bench simulates only
# the samples listed in $(CROSS_OUT)/seeds.txt and runs an operating point for
# the others, which print cross_run = 0.
CROSS_OUT := build/iip2_cross

iip2-cross: model-samples
	mkdir -p $(CROSS_OUT)
	$(PYTHON) -m luzsh_model.cross_table pick $(MODEL_SAMPLES) > $(CROSS_OUT)/seeds.txt
	$(SIGNOFF) sim $(CONFIG) cross --corner tt --samples 30 -j $(SIM_JOBS) --out $(CROSS_OUT)/transistors \
		2>&1 | tee $(CROSS_OUT)/transistors.log
	$(PYTHON) -m luzsh_model.cross_table table $(MODEL_SAMPLES) $(CROSS_OUT)/transistors \
		| tee $(CROSS_OUT)/table.txt

# datasheet plots, drawn from what make signoff and make lo-sweep left behind
SIGNOFF_VALUES ?= build/signoff/luzsh/spec/values.csv
IDLE_RUN ?= build/signoff/luzsh
LO_SWEEP_VALUES ?= $(LO_OUT)/conv/spec/values.csv
PAIR_SIGNOFF_VALUES ?= build/signoff/luzsh_iq/spec/values.csv
PAIR_LO_SWEEP_VALUES ?= build/iq_lo_sweep/iq_conv/spec/values.csv

datasheet-plots:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) design/datasheet_plots.py --signoff $(SIGNOFF_VALUES) --idle-run $(IDLE_RUN) \
		--lo-sweep $(LO_SWEEP_VALUES) --pair-signoff $(PAIR_SIGNOFF_VALUES) --pair-lo-sweep $(PAIR_LO_SWEEP_VALUES) --out doc

# the pair's plot alone, from make signoff and make iq-lo-sweep
datasheet-pair-plot:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) design/datasheet_plots.py --pair-signoff $(PAIR_SIGNOFF_VALUES) \
		--pair-lo-sweep $(PAIR_LO_SWEEP_VALUES) --out doc

# the receiver's plot alone, from make rx-lo-sweep
RX_LO_SWEEP_VALUES ?= build/rx_lo_sweep/rx_conv/spec/values.csv

datasheet-rx-plot:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) design/datasheet_plots.py --rx-lo-sweep $(RX_LO_SWEEP_VALUES) --out doc

# The layout and its picture need KLayout's Python module, which $(KLAYOUT_PYTHON) has.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS := build/gds/luzsh_core.gds


# always redrawn, so that a patched script never meets a stale GDS
layout:
	$(KLAYOUT_PYTHON) layout/luzsh_core.py $(CORE_GDS)

layout-png: layout
	$(KLAYOUT_PYTHON) layout/render_png.py $(CORE_GDS) doc/luzsh_core_layout.png

# Magic gives every finger a transistor of its own, about 400, which makes a
# transient about twenty times slower, so the benches simulate the extraction
# with its parallel fingers merged (the cell's extracted key).
EXTRACTED := build/extracted/luzsh_core.spice
MERGED := build/extracted/luzsh_core_merged.spice

extract: layout
	$(SIGNOFF) extract signoff/luzsh_core.toml luzsh_core -D core_netlist=
	$(PYTHON) layout/merge_fingers.py $(EXTRACTED) $(MERGED)

# The pair's I channel noise figure at the five corners, a design record
# outside CI (note Noise figure of the quadrature pair)
IQ_NOISE_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
IQ_NOISE_OUT := build/iq_noise

.PHONY: iq-noise
iq-noise: all extract
	$(SIGNOFF) validate signoff/luzsh_iq.toml
	$(SIGNOFF) sim signoff/luzsh_iq.toml iq_noise --corner $(IQ_NOISE_CORNERS) -j $(SIM_JOBS) --out $(IQ_NOISE_OUT)

# The receiver's LO power, -6 to +4 dBm differential in 2 dB steps, as each
# side's open-circuit level lo_amp = 0.368 V x 10^(P/20). The receiver sweeps
# run rx_conv at 4 ps to halve their time. Against the 2 ps deck that signs off,
# this reads the gains a few hundredths of a dB and the image rejection about
# 2 dB low at tt.
RX_CONFIG := signoff/luzsh_rx.toml
RX_STEP := 4e-12
RX_LO_CORNERS := tt,ss_hot,ff_hot
RX_LO_AMPLITUDES := 0.184,0.232,0.292,0.368,0.463,0.583
RX_LO_OUT := build/rx_lo_sweep

.PHONY: rx-lo-sweep rx-band rx-irr-mismatch

rx-lo-sweep: all
	$(SIGNOFF) validate $(RX_CONFIG)
	mkdir -p $(RX_LO_OUT)
	$(SIGNOFF) sim $(RX_CONFIG) rx_conv --samples 0 --corner $(RX_LO_CORNERS) --at lo_amp=$(RX_LO_AMPLITUDES) \
		--at tstep=$(RX_STEP) -j $(SIM_JOBS) --out $(RX_LO_OUT)/rx_conv 2>&1 | tee $(RX_LO_OUT)/rx_conv.log
	@echo
	@$(SWEEP_TABLE) rx-lo-power --corners $(RX_LO_CORNERS) --amplitudes $(RX_LO_AMPLITUDES) --step $(RX_STEP) \
		$(RX_LO_OUT)/rx_conv.log

# The LO at both ends of the band and at its centre, the RF 10 MHz above twice
# the LO. lo_freq stays on a 10 MHz grid, so the window holds whole periods.
RX_BAND_CORNERS := tt,ss_hot,ff_cold
RX_BAND_FREQUENCIES := 2.58e9,2.8e9,2.93e9
RX_BAND_OUT := build/rx_band

rx-band: all
	$(SIGNOFF) validate $(RX_CONFIG)
	mkdir -p $(RX_BAND_OUT)
	$(SIGNOFF) sim $(RX_CONFIG) rx_conv --samples 0 --corner $(RX_BAND_CORNERS) --at lo_freq=$(RX_BAND_FREQUENCIES) \
		--at tstep=$(RX_STEP) -j $(SIM_JOBS) --out $(RX_BAND_OUT)/rx_conv 2>&1 | tee $(RX_BAND_OUT)/rx_conv.log
	@echo
	@$(SWEEP_TABLE) rx-band --corners $(RX_BAND_CORNERS) --frequencies $(RX_BAND_FREQUENCIES) --step $(RX_STEP) \
		$(RX_BAND_OUT)/rx_conv.log

# image rejection of the receiver over 30 mismatch samples at tt
RX_SAMPLES := 30
RX_MISMATCH_OUT := build/rx_irr_mismatch

rx-irr-mismatch: all
	$(SIGNOFF) validate $(RX_CONFIG)
	mkdir -p $(RX_MISMATCH_OUT)
	$(SIGNOFF) sim $(RX_CONFIG) rx_conv --samples $(RX_SAMPLES) --corner tt --at tstep=$(RX_STEP) \
		-j $(SIM_JOBS) --out $(RX_MISMATCH_OUT)/rx_conv 2>&1 | tee $(RX_MISMATCH_OUT)/rx_conv.log
	@echo
	@$(SWEEP_TABLE) rx-mismatch --samples $(RX_SAMPLES) --corner tt $(RX_MISMATCH_OUT)/rx_conv
