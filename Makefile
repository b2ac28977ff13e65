# shiftlessbiquad daily calls

CONFIG := signoff/shiftlessbiquad.toml
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CORNER ?= tt
VDD ?=
TEMP ?=

# map a process letter pair to the corner that carries it
corner_of = $(or $(filter tt ss_cold ff_hot,$(1)),$(if $(filter ss,$(1)),ss_cold),$(if $(filter ff,$(1)),ff_hot),$(1))
at = $(if $(VDD),--at vdd=$(VDD) --at vagnd=$(shell python3 -c 'print($(VDD) / 2)'),) $(if $(TEMP),--at temp=$(TEMP),)

.PHONY: setup test typical datasheet ringdown corners mismatch stability power startup caps gmid sizes pytest signoff clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# CI's test command
test: setup
	$(VENV)/bin/python -m pytest -q tests
	signoff run $(CONFIG); status=$$?; echo "pending rows:"; cat signoff/pending; exit $$status

pytest: setup
	$(VENV)/bin/python -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

typical: setup
	signoff sim $(CONFIG) ringdown tone stability --corner tt --samples 0 --out build/signoff/typical

datasheet: setup
	python3 scripts/datasheet.py

ringdown: setup
	python3 scripts/ringdown_report.py $(CONFIG) $(call corner_of,$(CORNER)) $(at)

corners: setup
	signoff sim $(CONFIG) ringdown tone stability power startup --corner tt,ss_cold,ff_hot --samples 0

mismatch: setup
	signoff sim $(CONFIG) ringdown --corner tt --samples 10

stability power startup: setup
	signoff sim $(CONFIG) $@ --corner $(call corner_of,$(CORNER)) $(at)

caps: setup
	python3 scripts/gen_caps.py

gmid: setup
	python3 scripts/gmid_tables.py

sizes: gmid
	python3 scripts/size_ota.py

clean:
	rm -rf build/signoff build/gmid
