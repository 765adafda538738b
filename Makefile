# ==============================================================================
# Makefile  Build, loop run and tests of the DESQO synthesiser
# ==============================================================================

SIGNOFF ?= signoff
CORNER  ?= typical
BENCH   ?= vco

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python3

export PDK_ROOT ?= /opt/pdk
# Benches start python3 by name, so the environment's comes first
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all deps env loop loop-cost plots model-plots rtl unit pytest signoff pending test bench clean

all: loop

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

# Commands that come from Debian on a fresh machine; the EDA tools come with the
# design machine and are only checked.
APT_TOOLS := patch
EDA_TOOLS := ngspice iverilog vvp verilator yosys $(SIGNOFF)

deps:
	@missing=""; for tool in $(APT_TOOLS); do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then \
	  echo "== installing$$missing"; \
	  apt-get update -q && apt-get install -y -q --no-install-recommends $$missing; \
	fi
	@for tool in $(EDA_TOOLS); do \
	  command -v $$tool >/dev/null || { echo "$$tool is not on PATH"; exit 1; }; \
	done

env: deps $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Closed loop at one corner
# ------------------------------------------------------------------------------

loop: env rtl
	$(SIGNOFF) sim signoff/desqo.toml loop --corner $(CORNER)

loop-cost: env
	$(SIGNOFF) sim signoff/desqo.toml loopcost --corner $(CORNER)

bench: env
	$(SIGNOFF) sim signoff/desqo.toml $(BENCH) --corner $(CORNER)

LOOP_RUN ?= $(BUILD)/signoff/desqo/spec/loop/$(CORNER)

plots: env
	$(PYTHON) -m desqo.plots $(LOOP_RUN) doc/img --corner $(CORNER)

# Parameter set of a corner, as the model bench writes it
MODEL_CORNER ?= tests/cases/model_slow.toml

model-plots: env
	$(PYTHON) -m model.plots $(MODEL_CORNER) doc/img

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

RTL      := $(wildcard rtl/*.sv)
RTL_TEST := $(wildcard rtl/tb/*.sv)

rtl: $(BUILD)/rtl/unit.vvp

$(BUILD)/rtl/unit.vvp: $(RTL) $(RTL_TEST)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL) $(RTL_TEST)

unit: rtl
	vvp -n $(BUILD)/rtl/unit.vvp

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

pytest: env
	$(PYTHON) -m pytest -q tests

signoff: env rtl
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: env unit pytest signoff pending

clean:
	rm -rf $(BUILD)
