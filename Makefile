SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
DRAWN := buffer_core amplifier_loop
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all rtl layout extracted events trip crossings figures check signoff pending test clean

all: rtl layout

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# gds for the sign-off runs, png of each for the documents, merged netlists for signoff/events.toml
layout: $(DRAWN:%=build/gds/%.gds) extracted

build/gds/%.gds: layout/%.py layout/kit.py
	mkdir -p $(dir $@) doc/figures
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/$*.py $@ doc/figures/$*.png

# Magic writes one device a finger, with which the operating points fail (design notes), so the
# whole-circuit benches simulate the same extraction with each device's fingers merged again
extracted: $(DRAWN:%=build/merged/%.spice)

build/merged/%.spice: build/gds/%.gds scripts/merge_fingers.py
	mkdir -p $(dir $@)
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

events: rtl layout
	$(SIGNOFF) sim signoff/events.toml events --corner $(CORNER)
	cat build/signoff/events.sim.events/spec/events/$(CORNER)/frames.txt

trip: rtl
	$(SIGNOFF) sim benches/trip.toml staircase --corner $(CORNER)
	$(PYTHON) scripts/trip.py build/signoff/trip.sim.staircase/spec/staircase/$(CORNER)/staircase.txt

# D shift per 100 mV of vdda sag at five instants between store and read, outside ci
.PHONY: supply
supply:
	$(SIGNOFF) sim benches/supply.toml supply_step --corner tt,slow,fast -j 2 --out build/supply

# event-probability curves of the model, with the parameters of the model bench at each corner
.PHONY: probability
probability: rtl layout
	$(SIGNOFF) sim signoff/events.toml model --corner tt,slow,fast -j 2 --out build/model
	$(PYTHON) scripts/probability.py build/model doc/figures/event_probability.png

# block benches once at the crossings of process, supply and temperature, outside ci
crossings:
	$(SIGNOFF) sim benches/crossings.toml level delay decision range settling gain hold -j 2 \
	  --corner slow_cold_high,fast_hot_low,slow_fast_passives,fast_slow_passives,fast_cold_logic_high \
	  --out build/signoff/crossings; \
	status=$$?; cat build/signoff/crossings/spec/table.md; exit $$status

# datasheet curves of the column transfer, gain and noise at the three corners (scripts/figures.py, matplotlib)
figures: rtl layout
	$(SIGNOFF) sim signoff/events.toml transfer gain noise --corner tt,slow,fast -j 4 --out build/figures
	$(PYTHON) scripts/figures.py build/figures/spec doc/figures

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== $$config"; $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

.PHONY: flow
flow:
	tclsh flow/run.tcl

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests

check: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== $$config"; $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

clean:
	rm -rf build
