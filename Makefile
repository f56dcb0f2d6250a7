# ------------------------------------------------------------------------------
# Makefile   build, demonstration and tests of mundcc
# ------------------------------------------------------------------------------

PYTHON  ?= python3
BUILD   := build
COSIM   := $(BUILD)/cosim/mundcc_control.so
RTL     := rtl/mundcc_control.sv rtl/mundcc_control_answer.sv rtl/mundcc_control_cosim.sv
DRAWN   := duty_amp level_converter
GDS     := $(DRAWN:%=$(BUILD)/gds/%.gds)
CONFIGS := signoff/mundcc.toml signoff/da.toml signoff/lc.toml

# KLayout's Python module, which the kit's PCells need
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all setup cosim layout pictures demo test pytest logic signoff crossings calibrate mismatch curves model-sweeps tables clean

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
	    $(abspath rtl/mundcc_control_cosim.sv) $(abspath rtl/mundcc_control.sv) \
	    $(abspath rtl/mundcc_control_answer.sv) > vlnggen.log 2>&1 \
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

demo: setup cosim layout
	signoff sim signoff/mundcc.toml correct --corner tt --samples 0 --at fin=2e9 --at duty_in=35
	$(PYTHON) benches/plot_duty.py $(DEMO_RUN)/duty_trace.csv doc/correct_tt_2g_35.png \
	    --title "correct bench, tt, 2 GHz, 35% input (extracted core)"

pytest: setup cosim
	$(PYTHON) -m pytest -q tests

# The three configurations run side by side, each to its own log, so the
# drawn blocks fill the cores that the whole corrector's last runs leave idle.
# The whole corrector takes every core and each drawn block one more, because
# each of the three would otherwise start as many runs as there are cores.
CORES := $(shell nproc)

signoff: setup cosim layout
	@mkdir -p $(BUILD)/logs; pids=""; \
	for config in $(CONFIGS); do \
	    case $$config in */mundcc.toml) cores=$(CORES);; *) cores=1;; esac; \
	    signoff run -j $$cores $$config > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "signoff run $$config"; cat $(BUILD)/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# Logic bench (Verilator) and reset test (Icarus)
logic:
	mkdir -p $(BUILD)/logic
	SIGNOFF_DIR=$(abspath $(BUILD)/logic) $(PYTHON) benches/logic.py
	SIGNOFF_DIR=$(abspath $(BUILD)/logic) $(PYTHON) benches/logic_reset.py

test: pytest signoff

# ==============================================================================
# Runs outside CI, whose tables are committed
# ==============================================================================

crossings: setup cosim layout
	$(PYTHON) benches/crossings.py

calibrate: setup cosim layout
	$(PYTHON) benches/calibrate_table.py

mismatch: setup cosim layout
	$(PYTHON) benches/sense_mismatch.py tt

# Datasheet curves at tt, each from its own bench. signoff sim exits non-zero
# when one of these extra points misses a row of the configuration, such as
# the freeze rows, so its status is ignored and the plot scripts fail on any
# run that printed no figure.
SIM := $(BUILD)/signoff/mundcc.sim

curves: setup cosim layout
	-signoff sim signoff/mundcc.toml correct --corner tt --samples 0 --at fin=1e9,2e9 \
	    --at duty_in=35,42.5,50,57.5,65
	$(PYTHON) benches/plot_transfer.py $(SIM).correct/spec/correct doc/transfer_tt.png \
	    --title "correct bench, tt, output after 400 cycles (extracted core)"
	-signoff sim signoff/mundcc.toml code_sweep --corner tt --samples 0 --at fin=1e9,2e9
	$(PYTHON) benches/plot_code.py $(SIM).code_sweep/spec/code_sweep doc/code_tt.png \
	    --title "code_sweep bench, tt (extracted core)"

# Calibration time against input duty and the duty row's yield, from the
# loop model with the parameters of the model bench at tt
model-sweeps: setup cosim layout
	signoff sim signoff/mundcc.toml model --corner tt --samples 0
	$(PYTHON) benches/model_sweeps.py $(SIM).model/spec/model/tt/loops.json doc/model_sweeps.rst \
	    doc/cal_time_tt.png

# ==============================================================================
# Sizing tables
# ==============================================================================

tables:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf $(BUILD)
