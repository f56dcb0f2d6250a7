# ------------------------------------------------------------------------------
# Makefile   build, demonstration and tests of mundcc
# ------------------------------------------------------------------------------

PYTHON  ?= python3
BUILD   := build
COSIM   := $(BUILD)/cosim/mundcc_control.so
RTL     := rtl/mundcc_control.sv rtl/mundcc_control_cosim.sv
DRAWN   := duty_amp level_converter
GDS     := $(DRAWN:%=$(BUILD)/gds/%.gds)
CONFIGS := signoff/mundcc.toml signoff/da.toml signoff/lc.toml

# KLayout's Python module, which the kit's PCells need
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all setup cosim layout pictures demo test pytest signoff crossings mismatch tables clean

all: cosim layout

# ==============================================================================
# Python packages
# ==============================================================================

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ==============================================================================
# Control logic for d_cosim
# ==============================================================================
# vlnggen names its library after the first source's stem, which for a .sv
# file comes out as a bare ".so", so it is built in its own folder and renamed.

cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim/work
	mkdir -p $(BUILD)/cosim/work
	cd $(BUILD)/cosim/work && ngspice vlnggen -- -Wall \
	    $(abspath rtl/mundcc_control_cosim.sv) $(abspath rtl/mundcc_control.sv) > vlnggen.log 2>&1 \
	    || { tail -20 vlnggen.log; exit 1; }
	so=$$(ls -A $(BUILD)/cosim/work/*.so $(BUILD)/cosim/work/.so 2>/dev/null | head -1); \
	    test -n "$$so" || { echo "vlnggen made no library"; exit 1; }; \
	    mv "$$so" $@

# ==============================================================================
# Layout of the drawn core
# ==============================================================================

layout: $(GDS)

$(BUILD)/gds/%.gds: layout/%.py layout/kit.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "set PYTHON_EXE or KLAYOUT_PYTHON to a Python with klayout"; exit 1; }
	$(KLAYOUT_PYTHON) $<

pictures: $(GDS)
	for cell in $(DRAWN); do \
	    $(KLAYOUT_PYTHON) layout/png.py $(BUILD)/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# ==============================================================================
# Demonstration and tests
# ==============================================================================

DEMO_RUN := $(BUILD)/signoff/mundcc.sim.correct/spec/correct/tt_duty_in_35.0_fin_2000000000.0

demo: setup cosim
	signoff sim signoff/mundcc.toml correct --corner tt --samples 0 --at fin=2e9 --at duty_in=35
	$(PYTHON) benches/plot_duty.py $(DEMO_RUN)/duty_trace.csv doc/correct_tt_2g_35.png \
	    --title "correct bench, tt, 2 GHz, 35% input (schematic)"

pytest: setup cosim
	$(PYTHON) -m pytest -q tests

# The three configurations run side by side, each to its own log, so the
# drawn blocks fill the cores that the whole corrector's last runs leave idle.
signoff: setup cosim layout
	@mkdir -p $(BUILD)/logs; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "signoff run $$config"; cat $(BUILD)/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

test: pytest signoff

# ==============================================================================
# Runs outside CI, whose tables are committed
# ==============================================================================

crossings: setup cosim layout
	$(PYTHON) benches/crossings.py

mismatch: setup cosim layout
	$(PYTHON) benches/sense_mismatch.py tt

# ==============================================================================
# Sizing tables
# ==============================================================================

tables:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf $(BUILD)
