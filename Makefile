CONFIG := signoff/channel.toml
CORNER ?= tt
PYTHON ?= python3
# At most six simulations at once: with every core busy each run takes up to half as long again in CPU time
JOBS ?= $(shell cores=$$(nproc); if [ $$cores -gt 6 ]; then echo 6; else echo $$cores; fi)

.PHONY: all sim test unit check signoff bench crossed results plots clean decimator flow model sweep

all: layout

sim:
	signoff sim $(CONFIG) chain --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Decimator bench in Icarus and the decimator through the stock flow, outside signoff
decimator:
	$(PYTHON) benches/decimator.py

flow:
	$(PYTHON) flow/flow.py

# The model at one corner, its parameters from runs of the modulator as wired
model:
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model

# The model from -60 to 0 dBFS and at DC up to full scale, at each corner, into doc/model_sweep.md
sweep:
	signoff sim sweep/sweep.toml model_sweep -j 3 --out build/sweep; status=$$?; \
	$(PYTHON) tools/sweep_table.py --run "$(RUN)" && exit $$status

unit:
	$(PYTHON) -m pytest -q tests

test: unit

# Both configurations at once, each with its own log; either failing fails the target
check:
	@mkdir -p build/logs
	@signoff run signoff/frontend.toml -j 1 > build/logs/frontend.log 2>&1 & frontend=$$!; \
	signoff run signoff/channel.toml -j $(JOBS) > build/logs/channel.log 2>&1; channel=$$?; \
	wait $$frontend; front_status=$$?; \
	echo "== signoff run signoff/frontend.toml"; cat build/logs/frontend.log; \
	echo "== signoff run signoff/channel.toml"; cat build/logs/channel.log; \
	echo "== exit status: channel $$channel, frontend $$front_status"; \
	test $$channel -eq 0 && test $$front_status -eq 0

signoff:
	signoff run $(CONFIG)

# Crossings outside the locked corners, not run in CI
crossed:
	signoff sim crossed/crossed.toml frontend_gain frontend_highpass frontend_stability frontend_powerup \
		modulator_density modulator_stability startup --out build/crossed; status=$$?; \
	$(PYTHON) tools/crossed_table.py --run "$(RUN)" && exit $$status

# Tables for the README and datasheet from the last signoff run, and plots from make sndr, make sndr_chain, make model,
# the layout and two front-end runs at tt. The runs leave out the high-pass row's eight mismatch samples, which no plot reads
PLOTS_RUNS := build/plots_runs
CHAIN_RECORD := build/sndr_chain/spec/sndr_chain/tt/bitstream.txt
MODULATOR_RECORD := build/sndr/spec/sndr_modulator/tt_phase_deg_0/bitstream.txt
MODEL_BITS := build/model/spec/model/tt/short.bits
plots: layout $(CHAIN_RECORD) $(MODULATOR_RECORD) $(MODEL_BITS)
	$(PYTHON) tools/plots.py --bitstream $(CHAIN_RECORD) --cycles 4096 \
		--title "whole channel at tt, extracted front end, 4,096 cycles, -3 dBFS at 1,093.75 Hz" --output doc/chain_spectrum_tt.png
	$(PYTHON) tools/layout_png.py build/layout/frontend.gds doc/frontend_layout.png --size 600
	$(PYTHON) tools/plots.py --bitstream $(MODULATOR_RECORD) --cycles 4096 \
		--model-bits $(MODEL_BITS) --output doc/model_spectrum_tt.png \
		--title "modulator, tt, -3 dBFS at 1,093.75 Hz, 4,096 cycles: transistors and model"
	signoff sim $(CONFIG) frontend_highpass frontend_noise --corner tt --samples 0 -j 2 --out $(PLOTS_RUNS)
	$(PYTHON) tools/plots.py --gain $(PLOTS_RUNS)/spec/frontend_highpass/tt/gain.txt $(PLOTS_RUNS)/spec/frontend_highpass/tt/gain_100k.txt \
		--gain-output doc/frontend_gain.png --noise $(PLOTS_RUNS)/spec/frontend_noise/tt/input_noise.txt --noise-output doc/frontend_noise.png

$(CHAIN_RECORD):
	$(MAKE) sndr_chain

$(MODULATOR_RECORD):
	$(MAKE) sndr RUN="$(RUN)"

$(MODEL_BITS):
	$(MAKE) model CORNER=tt

results:
	$(PYTHON) tools/results_table.py --run "$(RUN)"
	$(PYTHON) tools/cost_table.py
	$(PYTHON) tools/model_table.py --run "$(RUN)"
	$(PYTHON) tools/channel_snr.py --values build/signoff/channel/spec/values.csv --run "$(RUN)"

clean:
	rm -rf build

# SNDR RECORDS
# The modulator on transistors for 4,096 cycles at each corner and two tone phases, then the model on the same records
# and the table in doc/datasheet.md. Each transistor run takes about 11 minutes of one core
SNDR_RUNS := build/sndr
SNDR_MODEL_RUNS ?= build/sndr_model
.PHONY: sndr sndr_model sndr_chain
sndr:
	signoff sim sndr/sndr.toml sndr_modulator -j 3 --out $(SNDR_RUNS); status=$$?; \
	$(MAKE) sndr_model RUN="$(RUN)" && exit $$status

# The model side alone, against the transistor records already in build/sndr
sndr_model:
	signoff sim sndr/sndr.toml sndr_model -j 3 --out $(SNDR_MODEL_RUNS); status=$$?; \
	$(PYTHON) tools/sndr_table.py --values $(SNDR_RUNS)/spec/values.csv $(SNDR_MODEL_RUNS)/spec/values.csv \
		--run "$(RUN)" && exit $$status

# The whole channel for 4,096 cycles at tt and ss_cold, in its own folder because a run empties its --out
sndr_chain:
	signoff sim sndr/sndr.toml sndr_chain -j 2 --out build/sndr_chain

# POWER-UP
# The whole channel through its supply ramp with the clock running and RSTN released at a set time,
# at the locked corners and the crossings. Its 27 runs take about 4 to 20 minutes each, and 54 minutes of wall
# time on seven cores
.PHONY: powerup
powerup: layout
	signoff sim powerup/powerup.toml chain_powerup -j $(JOBS) --out build/powerup

# Drawn front end, from the sizes in its schematics
.PHONY: layout
layout: build/layout/frontend.gds build/layout/frontend.reduced.spice

build/layout/frontend.gds: layout/frontend.py spice/frontend.spice spice/frontend_ota.spice spice/frontend_cmfb.spice spice/pseudo_resistor.spice
	$(PYTHON) layout/frontend.py $@

# Magic's extraction with its parallel fingers and units merged, which the benches simulate
build/layout/frontend.reduced.spice: build/layout/frontend.gds tools/reduce_extraction.py
	signoff extract signoff/frontend.toml frontend
	$(PYTHON) tools/reduce_extraction.py build/extracted/frontend.spice -o $@
