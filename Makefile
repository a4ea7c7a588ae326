SHELL := /bin/bash
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml %.inc.toml,$(wildcard signoff/*.toml))
BENCH ?= channel
CORNER ?= tt

.PHONY: all setup channel bench test pytest signoff pending plots layout crossings clean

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

bench: setup layout
	signoff sim signoff/channel.toml $(BENCH) --corner $(CORNER)

# LAYOUT
# Rebuilt on every call, because a planted fault patches the script and the
# extraction must follow it.
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/cfa_tia.py

# TESTS AND SIGN-OFF
test: layout pytest pending signoff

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

# CROSSINGS, OUTSIDE CI
# Each block's shortest bench once at every crossing corner, into its own folder.
CROSSING_BENCHES := bias_start follower_dc tia_ac single_low channel

crossings: setup layout
	signoff sim signoff/crossings/blocks.toml $(CROSSING_BENCHES) -j 2 --out build/signoff/crossings

clean:
	rm -rf build
