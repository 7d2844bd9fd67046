# Bunlo capless LDO

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/bunlo.toml
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
CORE_GDS := build/layout/bunlo_core.gds

SEED ?= 7
N ?= 30
VIN ?= 1.0
CORNER ?= tt

corner_name = $(if $(filter tt typ,$(1)),typ,$(if $(filter ss slow,$(1)),slow,$(if $(filter ff fast,$(1)),fast,$(error unknown corner $(1)))))

.PHONY: all setup rtl typ mc selftest startslow crossings rtl-bench reset-bench flow pytest test layout pex model datasheet clean

all: setup rtl

# SETUP
build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

setup: build/.setup

# RTL
build/selftest/selftest.vvp: rtl/selftest.sv
	mkdir -p build/selftest
	iverilog -g2012 -o $@ $<

rtl: build/selftest/selftest.vvp

# WHILE DESIGNING
# Every target that simulates needs the drawn core on disk, because a configuration with a
# layout reads its GDS and a fresh clone has none.
typ: setup rtl $(CORE_GDS)
	$(SIGNOFF) sim $(CONFIG) typ reg step loop --corner typ --samples 0

mc: setup rtl $(CORE_GDS)
	$(SIGNOFF) sim $(CONFIG) mc --corner slow --samples $(N) --seed $(SEED) --at vdd=$(VIN)

selftest: setup rtl $(CORE_GDS)
	$(SIGNOFF) sim $(CONFIG) selftest --corner $(call corner_name,$(CORNER))

startslow: setup rtl $(CORE_GDS)
	$(SIGNOFF) sim $(CONFIG) startslow --corner typ,slow,fast

# Each block's benches at the crossings of the specification's ranges; outside CI
CROSSINGS := fast_hot_low,fast_cold,slow_hot_low,slow_cold_high,slow_cold_mid,slow_hot_high,slow_passives_low,fast_passives_high,slow
CROSSING_BENCHES := typ reg step loop startup well sinkloop selftest

crossings: setup rtl $(CORE_GDS)
	$(SIGNOFF) sim crossings/bunlo_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/crossings

# CONTROLLER
rtl-bench: setup
	$(PYTHON) benches/rtl/run.py

reset-bench:
	sh benches/reset/run.sh

flow: setup
	sh flow/run.sh

# CHECKS
pytest: setup
	$(PYTHON) -m pytest -q tests

test: setup rtl pytest $(CORE_GDS)
	@echo "Open items (signoff/pending):"; cat signoff/pending
	set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do $(SIGNOFF) run $$config; done

# LAYOUT
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# drawn again only when its script changes: each Magic write stamps the GDS anew, and a
# sign-off run names the bytes it read
$(CORE_GDS): layout/bunlo_core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bunlo_core.tcl

layout: $(CORE_GDS)

pex: setup $(CORE_GDS)
	$(SIGNOFF) extract signoff/bunlo_core.toml bunlo_core
	$(SIGNOFF) sim $(CONFIG) typ step loop --corner typ --samples 0

# DATASHEET
# from the last signoff run of both configurations, made here if there is none
build/signoff/bunlo/report.json: | setup rtl $(CORE_GDS)
	$(SIGNOFF) run signoff/bunlo.toml

build/signoff/bunlo_core/report.json: | $(CORE_GDS)
	$(SIGNOFF) run signoff/bunlo_core.toml

datasheet: setup $(CORE_GDS) build/signoff/bunlo/report.json build/signoff/bunlo_core/report.json
	$(PYTHON) -m bunlo.datasheet

# MODEL
# compile check; the model bench compiles its own copy in its run folder
build/model/bunlo_ldo.osdi: model/bunlo_ldo.va
	mkdir -p build/model
	openvaf $< -o $@

model: setup build/model/bunlo_ldo.osdi $(CORE_GDS)
	$(SIGNOFF) sim $(CONFIG) model --corner $(call corner_name,$(CORNER)) --out build/model/sim
	grep -v '^#' build/model/sim/spec/model/$(call corner_name,$(CORNER))/command.log

clean:
	rm -rf build
