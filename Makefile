# ----------------------------------------------------------------------------
# Makefile    build, run and test the oscillator IP
# ----------------------------------------------------------------------------
CONFIG  := signoff/oscillator.toml
CORNER  ?= tt
PYTHON  ?= python3
BUILD   := build

.SECONDARY:

.PHONY: all logic logic-bench logic-model layout joined whole bench bench-fingers drift sweep calibrate crossings test clean

all: logic

# ----------------------------------------------------------------------------
# Logic image for the co-simulation
# ----------------------------------------------------------------------------
logic: $(BUILD)/logic/osc_sar.vvp $(BUILD)/logic/count_cosim.vvp

$(BUILD)/logic/osc_sar.vvp: logic/osc_count.sv logic/osc_sar.sv logic/osc_sar_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s osc_sar_cosim logic/osc_count.sv logic/osc_sar.sv logic/osc_sar_cosim.sv

# window counter alone, for the count testbench
$(BUILD)/logic/count_cosim.vvp: logic/osc_count.sv benches/count_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s count_cosim logic/osc_count.sv benches/count_cosim.sv

# self-checking bench, figures for signoff
logic-bench: $(BUILD)/logic/logic_tb.vvp
	vvp -n $<

$(BUILD)/logic/logic_tb.vvp: logic/osc_count.sv logic/osc_sar.sv benches/logic_tb.sv benches/logic_model.svh
	mkdir -p $(dir $@)
	iverilog -g2012 -I benches -o $@ -s logic_tb logic/osc_count.sv logic/osc_sar.sv benches/logic_tb.sv

# ----------------------------------------------------------------------------
# Layout of the drawn blocks
# ----------------------------------------------------------------------------
DRAWN := osc_core osc_tail_dac osc_cap_bank osc_peak_detector osc_comparator osc_buffer
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(DRAWN:%=$(BUILD)/gds/%.gds) $(BUILD)/gds/osc_analog.gds

# The kit's PCell library writes its preprocessed code under TMPDIR by a
# fixed name, so each block gets a temporary folder of its own, to avoid a
# race between builds that run side by side (planted faults).
$(BUILD)/gds/%.gds: layout/%.py
	mkdir -p $(dir $@) $(BUILD)/tmp/$*
	TMPDIR=$(abspath $(BUILD))/tmp/$* klayout -zz -rd output=$@ -r $<

# The analog macro reads the blocks' GDS and writes its LEF abstract beside
# its own.
$(BUILD)/gds/osc_analog.gds: layout/osc_analog.py $(DRAWN:%=$(BUILD)/gds/%.gds)
	mkdir -p $(dir $@) $(BUILD)/lef $(BUILD)/tmp/osc_analog
	TMPDIR=$(abspath $(BUILD))/tmp/osc_analog klayout -zz -rd output=$@ \
	  -rd lef=$(BUILD)/lef/osc_analog.lef -r $<

$(BUILD)/lef/osc_analog.lef: $(BUILD)/gds/osc_analog.gds

# ----------------------------------------------------------------------------
# Extracted netlists with DC fingers joined
# ----------------------------------------------------------------------------
# Magic's netlist of each block (the finger view) goes to build/fingers, and
# the netlist that the main configuration simulates to build/joined. Devices
# with a gate, drain or source on a kept net stay finger by finger: the
# tank, tail and LO, and the iref diode, whose mismatch moves the detector's
# threshold. The kit draws a device's length and width deviation once an
# instance, so the detector, whose DC devices set the trip's offset and
# threshold, is simulated finger by finger from signoff's own extraction,
# as are the core, bank and comparator, whose devices see the tank, a clock
# or the latch (design failure 44).
JOINED := osc_tail_dac osc_buffer osc_analog
KEEP_osc_tail_dac := tail iref
KEEP_osc_buffer   := tank_p tank_n lo_p lo_n
KEEP_osc_analog   := tail iref_dac ind_p ind_n lo_p lo_n
ONLY_osc_analog   := xdac_ xbuf_

joined: $(JOINED:%=$(BUILD)/joined/%.spice)

# Each block is extracted through its own configuration, into a report
# folder of its own, so that a running sign-off of that block is not emptied.
$(BUILD)/fingers/%.spice: $(BUILD)/gds/%.gds ip/%.spice signoff/%.toml
	mkdir -p $(dir $@)
	signoff extract signoff/$*.toml $* --to $(BUILD)/fingers --out $(BUILD)/extract/$* > /dev/null

$(BUILD)/joined/%.spice: $(BUILD)/fingers/%.spice ip/join_fingers.py
	mkdir -p $(dir $@)
	$(PYTHON) ip/join_fingers.py --keep "$(KEEP_$*)" --only "$(ONLY_$*)" $< $@

# ----------------------------------------------------------------------------
# Runs while designing
# ----------------------------------------------------------------------------
whole: logic joined
	signoff sim $(CONFIG) whole --corner $(CORNER)

bench: logic joined
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the same bench on Magic's netlists, a finger a device
bench-fingers: logic joined
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -D view=fingers --out $(BUILD)/signoff/fingers

# stored code 10 C either side of the calibration at tt, recorded in the datasheet
drift: logic layout joined
	mkdir -p $(BUILD)/drift
	signoff sim $(CONFIG) drift --corner tt --samples 0 --out $(BUILD)/signoff/drift \
	  > $(BUILD)/drift/drift.txt 2>&1
	cat $(BUILD)/drift/drift.txt

# model curves against tank runs at the three corners, for doc/plots.py
sweep: layout joined
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) sweep --corner $$corner --samples 0 \
	    --out $(BUILD)/signoff/sweep_$$corner > $(BUILD)/sweep_$$corner.txt 2>&1 & \
	done; wait
	cat $(BUILD)/sweep_*.txt

# transistors from reset through the amplitude and bank searches at 5 ps,
# recorded in the datasheet; hours of CPU a corner
calibrate: logic layout joined
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) calibrate --corner $$corner --samples 0 \
	    --out $(BUILD)/signoff/calibrate_$$corner > $(BUILD)/calibrate_$$corner.txt 2>&1 & \
	done; wait
	cat $(BUILD)/calibrate_*.txt

# model data for the logic bench, from the model's frequency runs at the three corners
logic-model: layout joined
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) model_fll --corner $$corner --samples 0 \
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

$(BUILD)/crossings/%.txt: logic layout joined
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
# The main configuration runs beside a lane of the crossings and then the
# block and macro configurations, the detector and comparator first, and
# the two -j add up to the cores, so the simulators side by side never
# outnumber them. In the run of revision c4b9f9a, with the block
# configurations after the main one, the main configuration took 502
# core-minutes in 100 min with 6 jobs, the crossings 114 in 71 min with 2
# (their whole run at ss_cold_bcs 29 min) and the block configurations
# 6 min after the main one, 106 min in all; with this lane the run of
# 58b1e42 took 85 min. Each log ends with its configuration's CPU time, its
# simulators' included, and its wall time, for the core-minute budget in
# the README. Every configuration runs at one priority, because under nice the crossings' range runs were starved past signoff's
# time-out (design failure 38).
CORES        := $(shell nproc)
MAIN_CORES   := $(shell echo $$(( $(CORES) * 3 / 4 > 0 ? $(CORES) * 3 / 4 : 1 )))
LANE_CORES   := $(shell echo $$(( $(CORES) - $(MAIN_CORES) > 0 ? $(CORES) - $(MAIN_CORES) : 1 )))
CONFIGS       = $(filter-out %.limits.toml %.inc.toml,$(wildcard signoff/*.toml))
MAIN_CONFIG  := signoff/oscillator.toml
LANE_CONFIG  := signoff/crossings.toml
BLOCK_ORDER  := osc_peak_detector osc_comparator osc_analog osc_buffer osc_tail_dac \
                osc_cap_bank osc_core
BLOCK_CONFIGS = $(BLOCK_ORDER:%=signoff/%.toml) \
                $(filter-out $(MAIN_CONFIG) $(LANE_CONFIG) $(BLOCK_ORDER:%=signoff/%.toml),$(CONFIGS))

test: logic layout joined
	$(PYTHON) -m pytest -q
	mkdir -p $(BUILD)/logs
	run() { \
	  log=$(BUILD)/logs/$$(basename $$1 .toml).log; start=$$(date +%s); \
	  /usr/bin/time -f "cpu time %U s user, %S s system" -o $$log.cpu \
	    signoff run -j $$2 $$1 > $$log 2>&1; rc=$$?; \
	  cat $$log.cpu >> $$log; \
	  echo "wall time $$(( $$(date +%s) - start )) s" >> $$log; return $$rc; }; \
	lane() { \
	  lane_rc=0; run $(LANE_CONFIG) $(LANE_CORES) || lane_rc=1; \
	  for config in $(BLOCK_CONFIGS); do run $$config $(LANE_CORES) || lane_rc=1; done; \
	  return $$lane_rc; }; \
	status=0; \
	lane & lane=$$!; \
	run $(MAIN_CONFIG) $(MAIN_CORES) || status=1; \
	wait $$lane || status=1; \
	for config in $(MAIN_CONFIG) $(LANE_CONFIG) $(BLOCK_CONFIGS); do \
	  echo "==== signoff run $$config"; \
	  cat $(BUILD)/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

clean:
	rm -rf $(BUILD)
