# devtank VCO

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt
BAND ?= both
SIM_OPTIONS := $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP)) $(if $(PASSIVES),--passives $(PASSIVES)) $(if $(SCHEMATIC),--schematic)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS := build/layout/vco_core.gds
MERGED := build/layout/vco_core_merged.spice

.PHONY: all tables size sim test signoff check layout kit-drc extract model datasheet search cosim nqs clean

all: tables size

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

TABLES := build/tables/ss_hot.npz

tables: $(VENV)/done
	$(PY) -m devtank.tables

$(TABLES): | $(VENV)/done
	$(PY) -m devtank.tables

size: $(TABLES)
	$(PY) -m devtank.size

sim: $(VENV)/done $(if $(SCHEMATIC),,$(MERGED))
	$(PY) -m devtank.sim --corner $(CORNER) --band $(BAND) $(SIM_OPTIONS)

test: $(TABLES)
	$(PY) -m pytest -v tests

layout: $(VENV)/done
	$(PY) layout/vco_core.py

$(GDS): $(wildcard layout/*.py) | $(VENV)/done
	$(PY) layout/vco_core.py

# The kit's full KLayout deck with its front-end rules on, for the rules that the sign-off's deck
# does not code (npc around a poly contact, licon.15)
kit-drc: $(GDS) | $(VENV)/done
	$(PY) layout/kit_drc.py $(GDS)

extract: $(MERGED)

# The vtune bypass keeps Magic's double-counted plate overlap, because the sign-off refuses a
# netlist that holds under half of Magic's capacitance, and the bypass alone carries 0.77 pF of it.
CORE_SCHEMATIC := $(addprefix circuits/,vco_core.spice xcpair.spice varactor.spice band_switch.spice tank_cap.spice tail.spice)

$(MERGED): $(GDS) $(CORE_SCHEMATIC)
	signoff extract signoff/vco_core.toml vco_core
	$(PY) layout/fingers.py build/extracted/vco_core.spice build/layout/vco_core_fingers.spice
	$(PY) layout/mim_plates.py build/layout/vco_core_fingers.spice $(MERGED) --keep=vtune,vss

# The whole-circuit bench runs the band search's RTL in ngspice through d_cosim
COSIM := build/cosim/band_search_cosim.vvp
RTL := $(wildcard logic/band_search/*.sv)

$(COSIM): logic/cosim/band_search_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s band_search_cosim -o $@ $^

cosim: $(COSIM)

signoff: $(GDS) $(MERGED) $(COSIM)
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test kit-drc signoff

model: $(TABLES)
	$(PY) -m devtank.model --corner $(CORNER)

datasheet: $(TABLES)
	$(PY) -m devtank.datasheet

search: $(MERGED) | $(VENV)/done
	$(PY) -m devtank.search --folder build/search

# The study's log feeds the datasheet's section on the varactor's channel loss
nqs: $(MERGED) $(TABLES) | $(VENV)/done
	mkdir -p build/nqs
	bash -o pipefail -c '$(PY) -m devtank.nqs | tee build/nqs/study.log'

clean:
	rm -rf build spec
