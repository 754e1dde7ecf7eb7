# itastrobedfe

PYTHON ?= python3
CONFIG := signoff/readpath.toml
CORNER ?= tt

.PHONY: test lane bench plots channel signoff lock

test:
	$(PYTHON) -m pytest -v tests

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

plots: lane
	$(PYTHON) plots/make_plots.py build/signoff/readpath.sim.lane/spec/lane/$(CORNER)

channel:
	$(PYTHON) channel/gen_channel.py

signoff:
	signoff run $(CONFIG)

lock:
	signoff lock
