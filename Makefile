SHELL := /bin/bash
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml %.inc.toml,$(wildcard signoff/*.toml))
BENCH ?= channel
CORNER ?= tt

.PHONY: all setup channel bench test pytest signoff pending plots layout model spectrum-long model-linearity datasheet crossings clean

all: test

# PYTHON
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/done
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed; the channel is judged only by it"; exit 1; }

# CHANNEL AT TYPICAL
channel: setup layout
	signoff sim signoff/channel.toml channel --corner tt --samples 0

bench: setup layout model
	signoff sim signoff/channel.toml $(BENCH) --corner $(CORNER)

# LAYOUT
# Rebuilt on every call, because a planted fault patches the script and the
# extraction must follow it.
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/cfa_tia.py

# AMPLIFIER MODEL
model: build/model/cfa_tia.osdi

build/model/cfa_tia.osdi: model/cfa_tia.va
	@command -v openvaf >/dev/null || { echo "openvaf is not installed; it compiles the amplifier model"; exit 1; }
	@mkdir -p build/model
	openvaf $< -o $@

# Longer records on the model, outside CI. Each draws on one model run at tt.
MODEL_RUN := build/model/record/spec/model/tt

$(MODEL_RUN)/steps/spe_1.raw: model/cfa_tia.va model/bench.py | setup layout model
	signoff sim signoff/channel.toml model --corner tt --out build/model/record

spectrum-long: $(MODEL_RUN)/steps/spe_1.raw
	PYTHONPATH=. python3 model/bench.py --from-run $(MODEL_RUN) --events 100000

model-linearity: $(MODEL_RUN)/steps/spe_1.raw
	PYTHONPATH=. python3 model/linearity.py $(MODEL_RUN)

# TESTS AND SIGN-OFF
test: layout model pytest pending signoff

pytest: setup
	python3 -m pytest -q tests

# The configurations run side by side, so that the short ones take the cores
# that the channel's last runs leave idle. Each log is printed whole.
signoff: setup
	@mkdir -p build/logs; pids=(); \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids+=($$!); \
	done; \
	status=0; index=0; for config in $(CONFIGS); do \
	  wait $${pids[$$index]} || status=1; index=$$((index + 1)); \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# DATASHEET PLOTS
plots: setup layout
	# A missed row does not stop the plots; a run that wrote no raw file does, in measure.plots.
	-for bench in tia_ac channel linearity; do signoff sim signoff/channel.toml $$bench --corner tt; done
	python3 -m measure.plots

# DATASHEET RUNS, OUTSIDE CI
# Each run goes to the folder that measure.plots and doc/datasheet.md name.
DATASHEET_OUT := build/datasheet
SWEEPS := tt:tt ss_hot:ss ff_cold:ff

datasheet: setup layout model $(MODEL_RUN)/steps/spe_1.raw
	for sweep in $(SWEEPS); do corner=$${sweep%%:*}; process=$${sweep##*:}; \
	  for bench in tia_ac noise; do \
	    signoff sim signoff/channel.toml $$bench --corner $$corner --at temp=-20,27,85 --samples 0 -j 2 \
	      --out $(DATASHEET_OUT)/$${bench}_$$process || exit 1; \
	  done; \
	done
	signoff sim bench/datasheet.toml datasheet_power --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out $(DATASHEET_OUT)/power
	for bench in channel linearity jitter; do \
	  signoff sim signoff/channel.toml $$bench --corner tt --samples 0 --out $(DATASHEET_OUT)/$${bench}_tt || exit 1; \
	done
	signoff sim bench/datasheet.toml datasheet_second_pulse --corner tt --samples 0 --out $(DATASHEET_OUT)/second_pulse_tt
	signoff sim bench/datasheet.toml datasheet_threshold --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out $(DATASHEET_OUT)/threshold_corners
	signoff sim bench/datasheet.toml datasheet_threshold --corner tt --samples 16 -j 2 --out $(DATASHEET_OUT)/threshold_mismatch
	signoff sim bench/datasheet_rc.toml datasheet_threshold --corner tt --samples 0 --out $(DATASHEET_OUT)/threshold_rc_tt
	python3 -m measure.plots datasheet
	python3 -m measure.area
	PYTHONPATH=. python3 model/bench.py --from-run $(MODEL_RUN) --plot doc/plots/spectrum.png

# CROSSINGS, OUTSIDE CI
# Each block's shortest bench once at every crossing corner, into its own folder.
CROSSING_BENCHES := bias_start follower_dc tia_ac single_low channel

crossings: setup layout
	signoff sim signoff/crossings/blocks.toml $(CROSSING_BENCHES) -j 2 --out build/signoff/crossings

clean:
	rm -rf build
