# ----------------------------------------------------------------------------
# Makefile    build, run and test the oscillator IP
# ----------------------------------------------------------------------------
CONFIG  := signoff/oscillator.toml
CORNER  ?= tt
PYTHON  ?= python3
BUILD   := build

.PHONY: all logic logic-bench layout whole bench crossings test clean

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

$(BUILD)/logic/logic_tb.vvp: logic/osc_sar.sv benches/logic_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s logic_tb logic/osc_sar.sv benches/logic_tb.sv

# ----------------------------------------------------------------------------
# Layout of the drawn blocks
# ----------------------------------------------------------------------------
DRAWN := osc_core osc_tail_dac osc_cap_bank
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(DRAWN:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.py
	mkdir -p $(dir $@)
	klayout -zz -rd output=$@ -r $<

# ----------------------------------------------------------------------------
# Runs while designing
# ----------------------------------------------------------------------------
whole: logic
	signoff sim $(CONFIG) whole --corner $(CORNER)

bench: logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every bench once at every crossing, recorded in doc/crossings.rst
# Each crossing runs from its own copy of the configuration, because a
# configuration's run folder is emptied by every run of it.
CROSSINGS := ss_cold_bcs tt_cold_bcs ff_cold_bcs ff_hot_low ff_hot_wcs ss_hot_wcs \
             tt_core_high tt_core_low
CROSSING_BENCHES := core dac bank buffer detector comparator trip range step tuning whole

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
# The configurations run side by side, and each log is printed when all
# have ended.
CONFIGS = $(filter-out %.limits.toml %.inc.toml,$(wildcard signoff/*.toml))

test: logic layout
	$(PYTHON) -m pytest -q
	mkdir -p $(BUILD)/logs
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & \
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
