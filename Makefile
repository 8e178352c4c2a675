# ----------------------------------------------------------------------------
# Makefile    build, run and test the oscillator IP
# ----------------------------------------------------------------------------
CONFIG  := signoff/oscillator.toml
CORNER  ?= tt
PYTHON  ?= python3
BUILD   := build

.PHONY: all logic logic-bench layout whole bench test clean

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

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: logic
	$(PYTHON) -m pytest -q
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
