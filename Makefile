# lerwick-span

PYTHON := build/venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_025C_1v80

.PHONY: all venv test signoff check lane rin plots clean

all: check

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

lane: venv
	signoff sim signoff/lane.toml lane --corner $(CORNER)
	$(PYTHON) benches/plot_eye.py build/signoff/lane.sim.lane/spec/lane/$(CORNER) doc/eye_$(CORNER).png

rin: venv
	signoff sim signoff/lane.toml rin --corner $(CORNER)

plots: venv
	$(PYTHON) channel/plot_loss.py doc/channel_loss.png

clean:
	rm -rf build/signoff
