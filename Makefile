# devtank VCO

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt
BAND ?= both
SIM_OPTIONS := $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP)) $(if $(PASSIVES),--passives $(PASSIVES))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables size sim test signoff check layout extract model datasheet clean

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

sim: $(VENV)/done
	$(PY) -m devtank.sim --corner $(CORNER) --band $(BAND) $(SIM_OPTIONS)

test: $(TABLES)
	$(PY) -m pytest -v tests

signoff: $(VENV)/done
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test signoff

layout extract model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build spec
