# shiftlessbiquad daily calls

CONFIG := signoff/shiftlessbiquad.toml
DRAWN := sbq_int1 sbq_int2
BLOCKS := sbq_bias sbq_clkgen
CHANNEL := sbq_biquad
CORES := $(DRAWN:%=signoff/%.toml) signoff/$(CHANNEL).toml
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CORNER ?= tt
CELL ?=
ALLOW_MISSING ?=
VDD ?=
TEMP ?=

# map a process letter pair to the corner that carries it
corner_of = $(or $(filter tt ss_cold ff_hot,$(1)),$(if $(filter ss,$(1)),ss_cold),$(if $(filter ff,$(1)),ff_hot),$(1))
at = $(if $(VDD),--at vdd=$(VDD) --at vagnd=$(shell python3 -c 'print($(VDD) / 2)'),) $(if $(TEMP),--at temp=$(TEMP),)

.PHONY: setup gds implants divider clkdiv layout png test typical datasheet response response_transistors ringdown corners crossings mismatch noise_check stability power startup caps gmid sizes pytest signoff divider_cosim clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# run sign-off configurations side by side, print their logs and CPU times in order and fail if any failed
define side_by_side
	mkdir -p build/logs
	for config in $(1); do \
	    echo "signoff run $$config"; \
	    name=$$(basename $$config .toml); \
	    /usr/bin/time -f "$$config: %U s user and %S s system CPU, %e s wall" -o build/logs/$$name.time \
	        signoff run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	codes=""; for pid in $$pids; do wait $$pid; codes="$$codes $$?"; done; \
	for config in $(1); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "CPU time of each configuration:"; \
	for config in $(1); do cat build/logs/$$(basename $$config .toml).time; done; \
	echo "exit codes of $(1):$$codes"; \
	echo "pending rows:"; cat signoff/pending; \
	for code in $$codes; do [ $$code -eq 0 ] || exit 1; done
endef

# CI's test command
test: setup gds divider
	/usr/bin/time -f "pytest: %U s user and %S s system CPU, %e s wall" $(VENV)/bin/python -m pytest -q tests
	$(call side_by_side,$(CONFIG) $(CORES))

# drawn integrators, blocks and the whole channel, their implant check, and the schematics that LVS reads,
# without the estimated wire loads
gds: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/lvs/%.spice) $(BLOCKS:%=build/gds/%.gds) \
	build/gds/$(CHANNEL).gds build/lvs/$(CHANNEL).spice implants

# psd.5a and nsd.5a on every drawn cell, which the kit's KLayout deck does not hold
implants: $(DRAWN:%=build/drc/%.implants) $(BLOCKS:%=build/drc/%.implants) build/drc/$(CHANNEL).implants

build/drc/%.implants: build/gds/%.gds scripts/implants.drc
	mkdir -p build/drc
	klayout -b -r scripts/implants.drc -rd input=$< > $@.log 2>&1 || { cat $@.log; exit 1; }
	echo "$*:"; cat $@.log; mv $@.log $@

build/gds/$(CHANNEL).gds: scripts/layout_biquad.py scripts/layout_tiles.py $(DRAWN:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds)
	$(VENV)/bin/python scripts/layout_biquad.py $@

build/lvs/$(CHANNEL).spice: cells/sbq_biquad.spice cells/sbq_int1.spice cells/sbq_int2.spice cells/sbq_ota.spice \
	cells/sbq_tgate.spice cells/sbq_cap_int1.spice cells/sbq_cap_int2.spice cells/sbq_clkgen.spice cells/sbq_bias.spice
	mkdir -p build/lvs
	sed '/^[cC]/d' $^ > $@

build/gds/sbq_%.gds: scripts/layout_%.py scripts/layout_tiles.py scripts/layout_ota.py scripts/gen_caps.py $(VENV)/.done
	$(VENV)/bin/python scripts/layout_$*.py $@

build/lvs/sbq_%.spice: cells/sbq_%.spice cells/sbq_ota.spice cells/sbq_tgate.spice cells/sbq_cap_%.spice
	mkdir -p build/lvs
	sed '/^[cC]/d' $^ > $@

layout: gds
	$(call side_by_side,$(CORES))

png: gds divider
	for cell in $(DRAWN) $(BLOCKS) $(CHANNEL); do \
	    $(VENV)/bin/python scripts/layout_png.py build/gds/$$cell.gds doc/img/$${cell}_layout.png || exit 1; \
	done
	$(VENV)/bin/python scripts/layout_png.py $(DIVIDER)/6_final.gds doc/img/sbq_clkdiv_layout.png

# channel B's divider through the stock flow, and its two benches
DIVIDER := build/clkdiv/results/sky130hd/sbq_clkdiv/base

divider: $(DIVIDER)/6_final.v

$(DIVIDER)/6_final.v: rtl/sbq_clkdiv.sv flow/config.mk flow/sbq_clkdiv.sdc scripts/clkdiv_flow.sh
	mkdir -p build && scripts/clkdiv_flow.sh build/clkdiv > build/clkdiv.log 2>&1 || { tail -30 build/clkdiv.log; exit 1; }

clkdiv: setup divider
	signoff sim $(CONFIG) clkdiv clkdiv_flow --corner tt --samples 0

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
RESPONSE_CORNER = $(call corner_of,$(CORNER))
RESPONSE_RUN = build/signoff/response_$(RESPONSE_CORNER)

response: setup
	rm -rf $(RESPONSE_RUN)
	signoff sim $(CONFIG) model --corner $(RESPONSE_CORNER) --samples 0 --out $(RESPONSE_RUN)
	python3 scripts/response_plot.py $(RESPONSE_RUN) build/response_$(RESPONSE_CORNER).png

# tones on the transistors at three corners beside the model and H(z), for the datasheet's plot
response_transistors: setup
	python3 scripts/corners_report.py response_transistors

# f0 and Q of every view whose configuration exists, each drawn view built first
ringdown: setup
	python3 scripts/ringdown_report.py $(call corner_of,$(CORNER)) $(at)

corners: setup
	signoff sim $(CONFIG) ringdown tone stability power startup --corner tt,ss_cold,ff_hot --samples 0

# sweeps for doc/corners.md
crossings mismatch: setup
	python3 scripts/corners_report.py $@

# time-domain noise check, both integrators at tt, ss_cold and ff_hot into doc/corners.md
# A CORNER or CELL given on the command line runs that part alone and leaves the page as it is.
noise_check: setup
	python3 scripts/corners_report.py noise_check $(if $(filter file,$(origin CORNER)),,--corner $(call corner_of,$(CORNER))) $(if $(CELL),--cell $(CELL))

stability power startup: setup
	signoff sim $(CONFIG) $@ --corner $(call corner_of,$(CORNER)) $(at)

# settling of both virtual grounds after input steps of 0.5 to 1.6 V, for doc/corners.md
.PHONY: settling
settling: setup
	python3 scripts/corners_report.py settling

caps: setup
	python3 scripts/gen_caps.py

gmid: setup
	python3 scripts/gmid_tables.py

sizes: gmid
	python3 scripts/size_ota.py

# channel B's divider as routed, its gates in d_cosim and its output buffer in transistors, driving sbq_clkgen
divider_cosim: setup divider
	python3 scripts/corners_report.py divider_cosim

clean:
	rm -rf build/signoff build/gmid build/gds build/drc build/lvs build/magic build/logs
