# itastrobedfe

CONFIG := signoff/readpath.toml
CORNER ?= tt
CROSSED := ss_cold,ff_hot_low,ss_rc_low,ff_rc_high
CROSSED_BENCHES := tap1 summer slicer latch flop tapflop deskew dqsstart clkskew rxtrim gaterelease offset
VENV := build/venv
PYTHON := $(VENV)/bin/python3

# Put the project's Python first, so that signoff's command benches run in it too
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: test lane bench params-tables plots channel signoff lock venv crossed lint

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -v -n auto tests

lane: venv
	signoff sim $(CONFIG) lane --corner $(CORNER)

logic: venv
	signoff sim $(CONFIG) logic

bench: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Model parameters, with both delay tables checked against a run at every code
params-tables: venv
	PARAMS_FULL_TABLES=1 signoff sim $(CONFIG) params --corner $(CORNER) --out build/params_tables_$(CORNER)

plots: lane
	$(PYTHON) plots/make_plots.py build/signoff/readpath.sim.lane/spec/lane/$(CORNER)

channel: venv
	$(PYTHON) channel/gen_channel.py

crossed: venv
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) --out build/crossed/run

signoff: venv
	signoff run $(CONFIG)

lock:
	signoff lock

lint:
	for file in rtl/*.sv; do verilator --lint-only -Wall -y rtl $$file || exit 1; done
