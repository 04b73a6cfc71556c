SHELL := /bin/bash
VENV := build/venv
# the machine's Python with the klayout module, which the venv builds on
PYTHON_EXE ?= $(error PYTHON_EXE must name the Python that has the klayout module)
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
TYPICAL := tempco trim psrr line supply startup headroom tracking outlets loops pd wakeup pulses pdramp

.PHONY: all sim crossings codes plots tables test unit netlists layout views signoff clean

all: test

$(VENV)/.done:
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q pytest
	touch $@

netlists: $(VENV)/.done
	$(PYTHON) cells/generate.py --check

unit: $(VENV)/.done
	$(PYTHON) -m pytest -q tests

SIMS := $(filter-out tracking,$(TYPICAL))
sim: $(VENV)/.done netlists
	signoff sim signoff/brovt.toml $(SIMS) --corner tt --samples 0
	@cat build/signoff/brovt.sim.$$(echo $(SIMS) | tr ' ' '+')/spec/table.md

layout: build/layout/brovt.gds

build/layout/core.gds: layout/core.py layout/parts.py cells/core.spice cells/ptat_core.spice cells/out_pair.spice | $(VENV)/.done
	$(PYTHON) layout/core.py

build/layout/startup.gds: layout/startup.py layout/parts.py cells/startup.spice | $(VENV)/.done
	$(PYTHON) layout/startup.py

build/layout/outlets.gds: layout/outlets.py layout/parts.py cells/outlets.spice | $(VENV)/.done
	$(PYTHON) layout/outlets.py

build/layout/brovt.gds: layout/brovt.py build/layout/core.gds build/layout/startup.gds build/layout/outlets.gds | $(VENV)/.done
	$(PYTHON) layout/brovt.py

views: build/views/brovt.lef

build/views/%.lef: build/layout/%.gds cells/%.spice views/lef.py | $(VENV)/.done
	$(PYTHON) -m views.lef $< $* cells/$*.spice $@

doc/brovt_layout.png: build/layout/brovt.gds tools/layout_png.py | $(VENV)/.done
	$(PYTHON) tools/layout_png.py build/layout/brovt.gds brovt $@

signoff: $(VENV)/.done netlists layout views
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	  $(PYTHON) tools/bench_times.py build/signoff/$$(basename $$config .toml) || exit 1; \
	done
	@echo "== trim codes chosen per corner"
	@$(PYTHON) tools/trim_codes.py build/signoff/brovt
	@echo "== the model's spread and trim codes against the trim bench's samples"
	@$(PYTHON) -m tools.model_report build/signoff/brovt
	@echo "== open items (signoff/pending)"
	@test -f signoff/pending || { echo "signoff/pending is missing"; exit 1; }
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || echo "none"

test: unit signoff

# crossings of the specification's ranges, outside CI; the record is in doc/crossings.rst
crossings: $(VENV)/.done netlists layout
	signoff sim tools/crossings.toml tempco trim startup headroom outlets --samples 0
	@cat build/signoff/crossings.sim.tempco+trim+startup+headroom+outlets/spec/table.md

# vref against temperature at all 32 codes, model and extracted core, outside CI; the record is in the datasheet
codes: $(VENV)/.done netlists layout
	signoff sim tools/codes.toml codes --samples 0
	$(PYTHON) -m tools.codes_table build/signoff/codes.sim.codes build/model

# datasheet plots, outside CI; PLOTS picks some of them (tempco trim psrr startup codes outlets powerdown)
RUN_DIR := build/signoff/brovt
CODES := build/model/codes.csv
COMMIT = $(shell git rev-parse --short HEAD)
CODES_COMMIT = $(COMMIT)
PLOTS :=

$(VENV)/.plots: $(VENV)/.done
	$(PYTHON) -m pip install -q matplotlib
	touch $@

plots: $(VENV)/.plots
	$(PYTHON) -m tools.plots $(RUN_DIR) --commit $(COMMIT) --codes $(CODES) --codes-commit $(CODES_COMMIT) $(addprefix --only ,$(PLOTS))

# datasheet tables, outside CI, from a run's folder and the codes record; the names say which runs made them
RUN_NAME = CI run of commit $(COMMIT)
CODES_NAME = make codes run on commit $(CODES_COMMIT)

tables: $(VENV)/.done
	$(PYTHON) -m tools.datasheet_tables $(RUN_DIR) build/model signoff/brovt.toml "$(RUN_NAME)" "$(CODES_NAME)" doc/tables

clean:
	rm -rf build
