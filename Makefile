# lerwick-span

PYTHON := build/venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_025C_1v80
RUN := build/signoff/lane.sim
RUN_NAME ?= the last signoff run of signoff/lane.toml

.PHONY: all venv layout test signoff check lane lane-tight lane-supply creg-tight model logic flow deskew offset rin plots datasheet clean

all: check

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# The drawn rx_afe: one GDS holding its three cells, and their extracted netlists with
# parallel fingers merged, which signoff/rx_afe.toml and the lane simulate. Magic exits 0
# after an error in its script, so old outputs are removed first and must reappear.
LAYOUT_CELLS := rx_afe rx_rgc rx_rgc_rep rx_sdc1

layout:
	mkdir -p build/layout
	rm -f build/layout/rx_afe.gds $(LAYOUT_CELLS:%=build/layout/%.spice) $(LAYOUT_CELLS:%=build/extracted/%.spice)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/rx_afe.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s build/layout/rx_afe.gds || { tail -20 build/layout/magic.log; exit 1; }
	signoff extract layout/extract.toml $(LAYOUT_CELLS)
	for cell in $(LAYOUT_CELLS); do python3 layout/merge_fingers.py build/extracted/$$cell.spice build/layout/$$cell.spice || exit 1; done

signoff: venv layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# one bench at one corner while designing: the lane runs, its eye plot is written and its
# figures printed, and the target ends with the run's verdict
lane: venv layout
	signoff sim signoff/lane.toml lane --corner $(CORNER); status=$$?; \
	$(PYTHON) benches/plot_eye.py $(RUN).lane/spec/lane/$(CORNER) doc/eye_$(CORNER).png || exit 1; exit $$status

# The lane at ss_n40C_1v71 with its clock-only deck at reltol 1e-5 and a 2 ps step cap, to show
# how far the deck's own numerical error moves the sampling errors; about four times the clock
# deck's CPU. The configuration is a copy of signoff/lane.toml with those options and a longer
# time-out, kept in build/.
lane-tight: venv layout
	mkdir -p build
	sed -e 's|benches/lane.py lane"|benches/lane.py lane --clock-tolerance reltol=1e-5 --clock-step-cap 2e-12"|' \
		-e 's|^minutes = 60$$|minutes = 120|' signoff/lane.toml > build/lane_tight.toml
	grep -q -- '--clock-step-cap 2e-12' build/lane_tight.toml
	signoff sim build/lane_tight.toml lane --corner ss_n40C_1v71

# the creg bench at reltol 1e-5 and a 2 ps step cap, to show its deck's own error
creg-tight: venv
	mkdir -p build
	sed -e 's|^.options reltol=1e-4$$|.options reltol=1e-5|' -e 's| 0 5p$$| 0 2p|' benches/creg.sp > build/creg_tight.sp
	test $$(grep -c ' 0 2p$$' build/creg_tight.sp) -eq 3 && grep -q 'reltol=1e-5' build/creg_tight.sp
	sed -e 's|^deck = "benches/creg.sp"$$|deck = "build/creg_tight.sp"|' signoff/lane.toml > build/creg_tight.toml
	grep -q 'build/creg_tight.sp' build/creg_tight.toml
	signoff sim build/creg_tight.toml creg --corner ss_n40C_1v71

# the lane with die B's supplies stepped by 50 mV halfway through its comparison
lane-supply: venv layout
	mkdir -p build
	sed -e 's|benches/lane.py lane"|benches/lane.py lane --supply-step"|' \
		-e 's|^minutes = 60$$|minutes = 90|' signoff/lane.toml > build/lane_supply.toml
	grep -q -- '--supply-step' build/lane_supply.toml
	signoff sim build/lane_supply.toml lane --corner $(CORNER)

model: venv layout
	signoff sim signoff/lane.toml model --corner $(CORNER)
	$(PYTHON) benches/plot_model.py $(RUN).model/spec/model/$(CORNER)

logic: venv
	signoff sim signoff/lane.toml logic --corner tt_025C_1v80

# span_ctrl through the stock OpenROAD flow, lanes hardened as one block
flow: venv
	signoff sim signoff/lane.toml flow --corner tt_025C_1v80
	$(PYTHON) benches/plot_flow.py $(RUN).flow/spec/flow/tt_025C_1v80/flow doc/controller_layout.png

deskew: venv layout
	signoff sim signoff/lane.toml deskew --corner $(CORNER)

offset: venv layout
	signoff sim signoff/lane.toml offset --corner $(CORNER) --samples 16

rin: venv layout
	signoff sim signoff/lane.toml rin --corner $(CORNER)

plots: venv layout
	$(PYTHON) channel/plot_loss.py doc/channel_loss.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/rx_afe.gds doc/rx_afe_layout.png --width 1000

# doc/datasheet.md from the values of the last whole run
datasheet: venv
	$(PYTHON) benches/datasheet.py build/signoff/lane/spec/values.csv doc/datasheet.md "$(RUN_NAME)" build/signoff/rx_afe/report.json

clean:
	rm -rf build/signoff
