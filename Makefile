# itastrobedfe

CONFIG := signoff/readpath.toml
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python3

# Put the project's Python first, so that signoff's command benches run in it too
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: test lane bench plots channel signoff lock venv

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -v tests

lane: venv
	signoff sim $(CONFIG) lane --corner $(CORNER)

bench: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

plots: lane
	$(PYTHON) plots/make_plots.py build/signoff/readpath.sim.lane/spec/lane/$(CORNER)

channel: venv
	$(PYTHON) channel/gen_channel.py

signoff: venv
	signoff run $(CONFIG)

lock:
	signoff lock
