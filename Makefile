# shiftlessbiquad daily calls

CONFIG := signoff/shiftlessbiquad.toml
CORE := signoff/sbq_int2.toml
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CORNER ?= tt
ALLOW_MISSING ?=
VDD ?=
TEMP ?=

# map a process letter pair to the corner that carries it
corner_of = $(or $(filter tt ss_cold ff_hot,$(1)),$(if $(filter ss,$(1)),ss_cold),$(if $(filter ff,$(1)),ff_hot),$(1))
at = $(if $(VDD),--at vdd=$(VDD) --at vagnd=$(shell python3 -c 'print($(VDD) / 2)'),) $(if $(TEMP),--at temp=$(TEMP),)

.PHONY: setup gds layout png test typical datasheet response ringdown corners crossings mismatch noise_check stability power startup caps gmid sizes pytest signoff clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# CI's test command
test: setup gds
	$(VENV)/bin/python -m pytest -q tests
	signoff run $(CONFIG); first=$$?; signoff run $(CORE); second=$$?; \
	echo "pending rows:"; cat signoff/pending; [ $$first -eq 0 ] && [ $$second -eq 0 ]

# drawn core and the schematic that LVS reads, without the estimated wire loads
gds: build/gds/sbq_int2.gds build/lvs/sbq_int2.spice

build/gds/sbq_int2.gds: scripts/layout_int2.py $(VENV)/.done
	$(VENV)/bin/python scripts/layout_int2.py $@

build/lvs/sbq_int2.spice: cells/sbq_int2.spice cells/sbq_ota.spice cells/sbq_tgate.spice cells/sbq_cap_int2.spice
	mkdir -p build/lvs
	sed '/^[cC]/d' $^ > $@

layout: gds
	signoff run $(CORE)

png: gds
	$(VENV)/bin/python scripts/layout_png.py build/gds/sbq_int2.gds doc/img/sbq_int2_layout.png

pytest: setup
	$(VENV)/bin/python -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

typical: setup
	signoff sim $(CONFIG) ringdown tone stability --corner tt --samples 0 --out build/signoff/typical

# datasheet page from its template and the last records, which it needs unless ALLOW_MISSING=1
datasheet: setup
	python3 scripts/datasheet.py $(if $(ALLOW_MISSING),--allow-missing)

# model sweep against H(z) at one corner
# The datasheet shows the tt curve, so only tt writes the committed plot.
RESPONSE_CORNER = $(call corner_of,$(CORNER))
RESPONSE_RUN = build/signoff/response_$(RESPONSE_CORNER)
RESPONSE_PNG = $(if $(filter tt,$(RESPONSE_CORNER)),doc/img/response.png,build/response_$(RESPONSE_CORNER).png)

response: setup
	rm -rf $(RESPONSE_RUN)
	signoff sim $(CONFIG) model --corner $(RESPONSE_CORNER) --samples 0 --out $(RESPONSE_RUN)
	python3 scripts/response_plot.py $(RESPONSE_RUN) $(RESPONSE_PNG)
	@echo "response: $(RESPONSE_CORNER) plot in $(RESPONSE_PNG)$(if $(filter tt,$(RESPONSE_CORNER)),,; doc/img/response.png is written at tt only)"

# f0 and Q of every view whose configuration exists, each drawn view built first
ringdown: setup
	python3 scripts/ringdown_report.py $(call corner_of,$(CORNER)) $(at)

corners: setup
	signoff sim $(CONFIG) ringdown tone stability power startup --corner tt,ss_cold,ff_hot --samples 0

# sweeps and the time-domain noise check for doc/corners.md
crossings mismatch noise_check: setup
	python3 scripts/corners_report.py $@

stability power startup: setup
	signoff sim $(CONFIG) $@ --corner $(call corner_of,$(CORNER)) $(at)

caps: setup
	python3 scripts/gen_caps.py

gmid: setup
	python3 scripts/gmid_tables.py

sizes: gmid
	python3 scripts/size_ota.py

clean:
	rm -rf build/signoff build/gmid build/gds build/lvs build/magic
