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

.PHONY: all deps env loop loop-cost plots model-plots rtl layout layout-picture unit reset-test lint pytest signoff pending test bench dtc-every-code crossings clean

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

# The cost run stays out of sign-off; its configuration lies beside the benches.
loop-cost: env rtl
	$(SIGNOFF) sim benches/loopcost.toml loopcost --corner $(CORNER)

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
# Sweeps outside CI
# ------------------------------------------------------------------------------

# Both sweeps run on sweeps/sweeps.toml, which adds the crossing corners and the
# every-code bench to the sign-off set-up. Runs go side by side, one thread each.
SWEEPS      := sweeps/sweeps.toml
SWEEP_JOBS  ?= 3
TIMED       := /usr/bin/time -f "%U %S" -o
comma       := ,
space       := $() $()

DTC_CORNERS := typical slow fast
DTC_RUNS    := $(DTC_CORNERS:%=$(BUILD)/dtccodes/%.cpu)

dtc-every-code: env
	rm -rf $(BUILD)/dtccodes
	-$(MAKE) -k -j $(SWEEP_JOBS) $(DTC_RUNS)
	$(PYTHON) -m desqo.dtccodes $(BUILD)/dtccodes sweeps/dtc_every_code.csv --corners $(subst $(space),$(comma),$(DTC_CORNERS))

$(BUILD)/dtccodes/%.cpu:
	mkdir -p $(dir $@)
	git describe --always --dirty > $(BUILD)/dtccodes/$*.commit
	$(TIMED) $@ $(SIGNOFF) sim $(SWEEPS) dtccodes --corner $* --out $(BUILD)/dtccodes/$* > $(BUILD)/dtccodes/$*.log 2>&1

# The shortest bench of each block at the crossings of process, supply and
# temperature that the specification's ranges allow, and with the passives
# against the transistors. Blocks without kit resistors or capacitors skip the
# passive crossings, which for them repeat the slow and fast corners.
CROSSING_BENCHES := vco pfd dtc bbpd iqdiv prescaler cp bias
PASSIVE_BENCHES  := vco bbpd iqdiv cp bias
CROSSING_NAMES   := $(foreach corner,slow_cold fast_hot,$(CROSSING_BENCHES:%=%.$(corner))) \
                    $(foreach corner,slow_rc_low fast_rc_high,$(PASSIVE_BENCHES:%=%.$(corner)))

crossings: env
	rm -rf $(BUILD)/crossings
	-$(MAKE) -k -j $(SWEEP_JOBS) $(CROSSING_NAMES:%=$(BUILD)/crossings/%.cpu)
	$(PYTHON) -m desqo.crossings $(BUILD)/crossings sweeps/crossings.txt $(CROSSING_NAMES)

$(BUILD)/crossings/%.cpu:
	mkdir -p $(dir $@)
	git describe --always --dirty > $(BUILD)/crossings/$*.commit
	$(TIMED) $@ $(SIGNOFF) sim $(SWEEPS) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --out $(BUILD)/crossings/$* > $(BUILD)/crossings/$*.log 2>&1

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

RTL         := $(wildcard rtl/*.sv)
TESTBENCHES := $(patsubst rtl/tb/%.sv,%,$(wildcard rtl/tb/*_tb.sv))
UNIT_VVP    := $(TESTBENCHES:%=$(BUILD)/rtl/%.vvp)
RTL_TOP     := desqo_ctrl
RESET_VVP   := $(BUILD)/rtl/desqo_ctrl_reset_tb.vvp

rtl: $(UNIT_VVP)

$(BUILD)/rtl/%.vvp: rtl/tb/%.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s $* -o $@ $(RTL) $<

unit: rtl
	@for bench in $(UNIT_VVP); do echo "== $$bench"; vvp -n $$bench || exit 1; done

# Prints unknown_outputs = N, and exits non-zero unless N is 0
reset-test: $(RESET_VVP)
	vvp -n $(RESET_VVP)

# Any warning line fails, from either tool. ABC's default script runs scorr, which
# warns on every combinational network that yosys hands it, so ABC maps with its
# own script here.
lint:
	@mkdir -p $(BUILD)/lint
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL) > $(BUILD)/lint/verilator.log 2>&1; \
	status=$$?; cat $(BUILD)/lint/verilator.log; \
	if [ $$status -ne 0 ] || grep -qi "warning" $(BUILD)/lint/verilator.log; then \
	  echo "lint: verilator reported a warning or an error"; exit 1; fi
	yosys -p "read_slang $(RTL); synth -top $(RTL_TOP) -noabc; abc -script +strash;dc2;map; check -assert" \
	  > $(BUILD)/lint/yosys.log 2>&1; \
	status=$$?; grep -i "warning" $(BUILD)/lint/yosys.log; \
	if [ $$status -ne 0 ] || grep -i "warning" $(BUILD)/lint/yosys.log | grep -qv ", 0 warnings$$"; then \
	  echo "lint: yosys reported a warning or an error (see $(BUILD)/lint/yosys.log)"; exit 1; fi
	@echo "lint: verilator and yosys clean on $(RTL_TOP)"

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# The divider is drawn afresh on every call, in an empty folder, since Magic
# reads any cell left there by name before the script generates it.
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := $(BUILD)/layout

layout:
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/iqdiv.tcl) > magic.log 2>&1
	@test -s $(LAYOUT_DIR)/iqdiv.gds || { echo "layout: Magic wrote no GDS, see $(LAYOUT_DIR)/magic.log"; exit 1; }

# The datasheet's picture of the divider, drawn by the Python that carries the klayout module
layout-picture: layout
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_DIR)/iqdiv.gds iqdiv doc/img/iqdiv_layout.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# The tests run on every core, each taking the next test as it ends; the longest,
# the co-simulation cases, set the time
pytest: env
	$(PYTHON) -m pytest -q -rxX -n auto --dist worksteal tests

# The drawn divider's configuration is short, so it runs beside the synthesiser's, whose
# output streams; its log is printed once both have ended.
MAIN_CONFIG  := signoff/desqo.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: env rtl layout
	@mkdir -p $(BUILD)/logs; rm -f $(BUILD)/logs/*.status; \
	for config in $(SIDE_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > $(BUILD)/logs/$$name.log 2>&1; echo $$? > $(BUILD)/logs/$$name.status ) & \
	done; \
	echo "== $(SIGNOFF) run $(MAIN_CONFIG)"; \
	$(SIGNOFF) run $(MAIN_CONFIG); status=$$?; \
	wait; \
	for config in $(SIDE_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run $$config"; \
	  cat $(BUILD)/logs/$$name.log; \
	  [ "$$(cat $(BUILD)/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: env lint unit pytest signoff pending

clean:
	rm -rf $(BUILD)
