# lerwick-span

PYTHON := build/venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_025C_1v80
RUN := build/signoff/lane.sim
RUN_NAME ?= the last signoff run of signoff/lane.toml

.PHONY: all venv test signoff check lane model logic deskew offset rin plots datasheet clean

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

# one bench at one corner while designing
lane: venv
	signoff sim signoff/lane.toml lane --corner $(CORNER)
	$(PYTHON) benches/plot_eye.py $(RUN).lane/spec/lane/$(CORNER) doc/eye_$(CORNER).png

model: venv
	signoff sim signoff/lane.toml model --corner $(CORNER)
	$(PYTHON) benches/plot_model.py $(RUN).model/spec/model/$(CORNER)

logic: venv
	signoff sim signoff/lane.toml logic --corner tt_025C_1v80

deskew: venv
	signoff sim signoff/lane.toml deskew --corner $(CORNER)

offset: venv
	signoff sim signoff/lane.toml offset --corner $(CORNER) --samples 16

rin: venv
	signoff sim signoff/lane.toml rin --corner $(CORNER)

plots: venv
	$(PYTHON) channel/plot_loss.py doc/channel_loss.png

# doc/datasheet.md from the values of the last whole run
datasheet: venv
	$(PYTHON) benches/datasheet.py build/signoff/lane/spec/values.csv doc/datasheet.md "$(RUN_NAME)"

clean:
	rm -rf build/signoff
