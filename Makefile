# iricol build, simulation and test

VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff

# The measurement scripts that signoff runs after a deck import numpy from the venv
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/iricol.toml
CORNER ?= typical
BLOCK ?= senseamp

corner_typical := tt
corner_slow := ss
corner_fast := ff
corner_sf := sf
corner_fs := fs
SIM_CORNER = $(or $(corner_$(CORNER)),$(error CORNER must be typical, slow, fast, sf or fs))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all ctrl generate check-generated layout plots datasheet sim model sensitivity size test pytest signoff clean

all: ctrl

# Python packages the project imports
$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q numpy scipy pytest klayout matplotlib

# Controller through the stock flow, and its routed netlist for ngspice
# The flow's Verilog leaves out the fill cells, which carry no function.
CTRL_ROUTED := build/flow/results/ihp-sg13g2/iricol_ctrl/base
KIT_TYPICAL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

ctrl: build/ctrl/iricol_ctrl.spice

build/ctrl/iricol_ctrl.spice: rtl/iricol_ctrl.sv $(wildcard flow/*) scripts/ctrl_flow.py scripts/ctrl_spice.py | $(PYTHON)
	mkdir -p build/ctrl
	$(PYTHON) scripts/ctrl_flow.py build/flow
	yosys -q -l build/ctrl/routed.log -p "read_liberty -lib $(KIT_TYPICAL_LIB); read_verilog $(CTRL_ROUTED)/6_final.v; hierarchy -top iricol_ctrl; write_json build/ctrl/iricol_ctrl_routed.json"
	$(PYTHON) scripts/ctrl_spice.py build/ctrl/iricol_ctrl_routed.json $@ --spef $(CTRL_ROUTED)/6_final.spef

# Drawn cells, through the kit's PCells
# The PCell library writes its preprocessed modules under fixed names in the temporary
# folder, so each project copy gets its own folder to keep concurrent builds apart.
KLAYOUT := TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

layout:
	mkdir -p build/tmp
	$(KLAYOUT) layout/bitcell.py
	$(KLAYOUT) layout/slice4.py

# Layout pictures for the documents
plots: layout | $(PYTHON)
	$(PYTHON) scripts/plot_layout.py build/gds/bitcell.gds doc/bitcell_layout.png
	$(PYTHON) scripts/plot_layout.py build/gds/slice4.gds doc/slice4_layout.png

# Datasheet curves from the last sign-off run, with a sweep of decision time against input
# RUN names the sign-off run on every plot, for example RUN="CI run of commit abc1234".
datasheet: | $(PYTHON)
	$(if $(RUN),,$(error RUN must name the sign-off run in build/signoff/iricol))
	$(SIGNOFF) sim $(CONFIG) sa_decide --corner tt,ss,ff,sf,fs --at vin=0.01,0.02,0.05,0.1,0.2 -j 2 --out build/datasheet/decide
	$(PYTHON) scripts/plot_datasheet.py build/signoff/iricol build/datasheet/decide doc --label "$(RUN)"

# Generated netlists and bench files
generate: | $(PYTHON)
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) scripts/gen_benches.py
	$(PYTHON) scripts/gen_column_load.py

check-generated: generate
	git diff --exit-code -- cells/array.spice benches/

# Write and read pattern at one corner
sim: ctrl
	$(SIGNOFF) sim $(CONFIG) sram --corner $(SIM_CORNER)

# Bitline model against the column transient at one corner
model: layout | $(PYTHON)
	$(SIGNOFF) sim $(CONFIG) model --corner $(SIM_CORNER)

# Threshold sensitivity of each sense-amplifier pair and each column's nominal offset at ss and
# ff, where the offset row is closest to its limit; signoff run has the bench at tt alone, for
# the column_offset row. signoff sim exits non-zero on a missed row, so make test leaves this out.
SENSITIVITY_CORNERS ?= ss,ff
sensitivity: layout
	$(SIGNOFF) sim $(CONFIG) sa_sensitivity --corner $(SENSITIVITY_CORNERS) -j 2 $(if $(SCHEMATIC),--schematic)

# Structure-aware sizing of the column periphery
size: | $(PYTHON)
	$(PYTHON) -m sizer --block $(BLOCK) --run-dir runs/size-$(BLOCK)

pytest: ctrl layout | $(PYTHON)
	$(PYTHON) -m pytest tests -v

signoff: ctrl layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: check-generated pytest signoff

clean:
	rm -rf build
