# ==============================================================================
# Makefile  Build, loop run and tests of the DESQO synthesiser
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= typical
BENCH   ?= vco

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD   := build

export PDK_ROOT ?= /opt/pdk

.PHONY: all loop loop-cost plots rtl unit pytest signoff pending test bench clean

all: loop

# ------------------------------------------------------------------------------
# Closed loop at one corner
# ------------------------------------------------------------------------------

loop: rtl
	$(SIGNOFF) sim signoff/desqo.toml loop --corner $(CORNER)

loop-cost:
	$(SIGNOFF) sim signoff/desqo.toml loopcost --corner $(CORNER)

bench:
	$(SIGNOFF) sim signoff/desqo.toml $(BENCH) --corner $(CORNER)

LOOP_RUN ?= $(BUILD)/signoff/desqo/spec/loop/$(CORNER)

plots:
	$(PYTHON) -m desqo.plots $(LOOP_RUN) doc/img --corner $(CORNER)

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

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit pytest signoff pending

clean:
	rm -rf $(BUILD)
