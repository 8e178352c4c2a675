# ----------------------------------------------------------------------------
# Makefile    build, run and test the oscillator IP
# ----------------------------------------------------------------------------
CONFIG  := signoff/oscillator.toml
CORNER  ?= tt
PYTHON  ?= python3
BUILD   := build

.PHONY: all logic logic-bench logic-model layout whole bench drift sweep crossings test clean

all: logic

# ----------------------------------------------------------------------------
# Logic image for the co-simulation
# ----------------------------------------------------------------------------
logic: $(BUILD)/logic/osc_sar.vvp

$(BUILD)/logic/osc_sar.vvp: logic/osc_sar.sv logic/osc_sar_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s osc_sar_cosim logic/osc_sar.sv logic/osc_sar_cosim.sv

# self-checking bench, figures for signoff
logic-bench: $(BUILD)/logic/logic_tb.vvp
	vvp -n $<

$(BUILD)/logic/logic_tb.vvp: logic/osc_sar.sv benches/logic_tb.sv benches/logic_model.svh
	mkdir -p $(dir $@)
	iverilog -g2012 -I benches -o $@ -s logic_tb logic/osc_sar.sv benches/logic_tb.sv

# ----------------------------------------------------------------------------
# Layout of the drawn blocks
# ----------------------------------------------------------------------------
DRAWN := osc_core osc_tail_dac osc_cap_bank osc_peak_detector osc_comparator osc_buffer
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(DRAWN:%=$(BUILD)/gds/%.gds)

# The kit's PCell library writes its preprocessed code under TMPDIR by a
# fixed name, so each block gets a temporary folder of its own, to avoid a
# race between builds that run side by side (planted faults).
$(BUILD)/gds/%.gds: layout/%.py
	mkdir -p $(dir $@) $(BUILD)/tmp/$*
	TMPDIR=$(abspath $(BUILD))/tmp/$* klayout -zz -rd output=$@ -r $<

# ----------------------------------------------------------------------------
# Runs while designing
# ----------------------------------------------------------------------------
whole: logic
	signoff sim $(CONFIG) whole --corner $(CORNER)

bench: logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# stored code 10 C either side of the calibration at tt, recorded in the datasheet
drift: logic layout
	mkdir -p $(BUILD)/drift
	signoff sim $(CONFIG) drift --corner tt --samples 0 --out $(BUILD)/signoff/drift \
	  > $(BUILD)/drift/drift.txt 2>&1
	cat $(BUILD)/drift/drift.txt

# model curves against tank runs at the three corners, for doc/plots.py
sweep: layout
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) sweep --corner $$corner --samples 0 \
	    --out $(BUILD)/signoff/sweep_$$corner > $(BUILD)/sweep_$$corner.txt 2>&1 & \
	done; wait
	cat $(BUILD)/sweep_*.txt

# model amplitudes for the logic bench, from the model at the three corners
logic-model: layout
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 \
	    --out $(BUILD)/signoff/m_$$corner || exit 1; \
	done
	$(PYTHON) benches/write_logic_model.py

# every bench once at every crossing, recorded in doc/crossings.rst
# Each crossing runs from its own copy of the configuration, because a
# configuration's run folder is emptied by every run of it.
CROSSINGS := ss_cold_bcs tt_cold_bcs ff_cold_bcs ff_hot_low ff_hot_wcs ss_hot_wcs \
             tt_core_high tt_core_low
CROSSING_BENCHES := core dac bank buffer detector comparator trip range step tuning model whole

crossings: $(CROSSINGS:%=$(BUILD)/crossings/%.txt)

$(BUILD)/crossings/%.txt: logic layout
	mkdir -p $(dir $@)
	cp signoff/crossings.toml $(BUILD)/crossings/x_$*.toml
	rm -f $@.part
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(BUILD)/crossings/x_$*.toml $$bench --corner $* --samples 0 >> $@.part 2>&1 \
	    || echo "$$bench $*: run failed" >> $@.part; \
	done
	mv $@.part $@

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
# The configurations run side by side at one priority, and each log is
# printed when all have ended. Each log ends with its configuration's CPU
# time, its simulators' included, and its wall time, for the core-minute
# budget in the README. (Under nice the crossings' range runs were starved
# past signoff's 30 min time-out, design failure 38.)
CONFIGS = $(filter-out %.limits.toml %.inc.toml,$(wildcard signoff/*.toml))

test: logic layout
	$(PYTHON) -m pytest -q
	mkdir -p $(BUILD)/logs
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	  log=$(BUILD)/logs/$$(basename $$config .toml).log; \
	  ( start=$$(date +%s); \
	    /usr/bin/time -f "cpu time %U s user, %S s system" -o $$log.cpu \
	      signoff run $$config > $$log 2>&1; rc=$$?; \
	    cat $$log.cpu >> $$log; \
	    echo "wall time $$(( $$(date +%s) - start )) s" >> $$log; exit $$rc ) & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "==== signoff run $$config"; \
	  cat $(BUILD)/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

clean:
	rm -rf $(BUILD)
