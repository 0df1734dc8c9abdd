SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all rtl events trip check signoff pending test clean

all: rtl

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

events: rtl
	$(SIGNOFF) sim signoff/events.toml events --corner $(CORNER)
	cat build/signoff/events.sim.events/spec/events/$(CORNER)/frames.txt

trip: rtl
	$(SIGNOFF) sim benches/trip.toml staircase --corner $(CORNER)
	$(PYTHON) scripts/trip.py build/signoff/trip.sim.staircase/spec/staircase/$(CORNER)/staircase.txt

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  echo "== $$config"; $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests

check: rtl
	@status=0; for config in $(CONFIGS); do \
	  echo "== $$config"; $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

clean:
	rm -rf build
