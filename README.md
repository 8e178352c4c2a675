# 1.5 GHz micropower LC oscillator on IHP SG13G2

This IP is a 1.5 GHz LC oscillator for the local-oscillator and wake-up path
of a low-duty-cycle sensor-node radio, on IHP SG13G2 with sg13_lv devices,
cap_cmim and rsil. A cross-coupled NMOS pair biased near weak inversion
cancels the loss of two 10 nH inductors. A 5-bit tail DAC sets the current,
a 5-bit switched-MIM bank sets the frequency, and at each reset a
successive-approximation search in SystemVerilog sets the lowest tail code
at which a replica-referenced peak detector and a StrongARM comparator see
the amplitude target. The detector and comparator are switched off after
the search. A common-source buffer drives the mixer's 50 fF inputs. All six
analog blocks are drawn by klayout.db scripts from the kit's PCells and
placed, with the power-down devices and the kit cells at the logic's edge,
in one analog macro, osc_analog, with its LEF abstract. The blocks and the
macro pass the kit's DRC and LVS, and the macro is simulated from its
extracted netlist, the DAC's and buffer's DC devices with their fingers
joined. A power-down pin pd cuts iref for a low duty cycle, and the
logic waits for the bias before its first trial. The search logic is
placed by the chip beside the macro; in simulation its kit-cell boundary
is a schematic. With fll_en high the IP also sets its own bank code by
counting the LO against clk_ref through a prescaler on the tank, and
trims the frequency with a 6-bit varactor fine bank; both are schematics
on the macro's tank pins until they are drawn into it.

```
            vdd (0.8 V)                                   vddh (1.2 V)
             |        |                                        |
        osc_inductor osc_inductor            +-> osc_buffer --+--> lo_p, lo_n (50 fF each)
             |        |                      |
   tank_p ---+--------+--- tank_n -----------+-> osc_peak_detector --> det, ref
             |  osc_core (x-pair)  |                                    |
             |  osc_cap_bank <-- bank[4:0] pins                osc_comparator <-- clk_ref gated
             +------ tail ---------+                                    | comp
               osc_tail_dac <-- iref, nbias to all     osc_sar (logic) -+--> tail[4:0], cal_done
                    ^                                        ^
                    pd: iref off, nbias held at vss          pd, rst_n, en

   osc_prescaler (count_en, window -> div, state) and osc_fine_bank (fine[5:0])
   also sit on tank_p and tank_n, and osc_sar counts div against clk_ref

   osc_analog (drawn macro): every block above but the inductors, osc_sar,
   the prescaler and the fine bank
```

## Results

The table gives the specification's rows and the project's main rows at
each corner, on the extracted analog macro and the schematic of the
logic's kit-cell boundary, from the `.ci/run` on a clean clone of
revision 75ce59f with HOME empty (exit 0, 2609 s). The DAC and buffer are
simulated with the fingers of their DC devices joined, the other blocks
finger by finger (datasheet, section 11). The bank code is the model's
pick in each run. The rows phase_noise, model_agreement and
model_frequency come from the model bench, whose parameters come from
block and tank runs on the same netlists at the same corner; the trip rows
from the trip bench on the DAC, detector and comparator blocks; the
others from transistor runs of the macro.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| frequency (MHz, at 2.5 ps) | 1491 to 1509 | 1499.59 | 1501.24 | 1500.87 | met |
| frequency_halving (MHz, 5 to 2.5 ps) | at most 0.3 | 0.210 | 0.210 | 0.209 | met |
| frequency at the 20 ps step of whole (MHz) | | 1495.1 | 1496.7 | 1496.4 | |
| bank code (model) | | 17 | 11 | 24 | |
| startup (ns) | at most 200 | 19.1 | 19.7 | 17.1 | met |
| amplitude (mV) | 160 to 240 | 193.44 | 184.81 | 210.03 | met |
| amplitude_mismatch (mV, 6 samples at tt) | 160 to 240 | 187.4 to 214.6, sigma 10.2 | | | met |
| settle (cycles) | at most 40 | 20 | 17 | 20 | met |
| power (uW) | at most 500 at tt | 309.3 | (228.5) | (402.6) | met |
| lo_typical, lo (mV) | at least 150 | 195.6 | 177.1 | 206.9 | met |
| phase_noise (dBc/Hz, estimate) | at most -102 | -109.9 | -111.2 | -108.7 | met |
| phase_noise_stretch (estimate) | at most -107 | -109.9 | -111.2 | -108.7 | met, gates nothing |
| model_agreement (%) | at most 10 | 2.89 | 6.09 | 2.00 | met |
| model_frequency (error over half a step) | at most 1 | 0.14 | 0.04 | 0.39 | met |
| bank_reach (tuning, error over half a step) | at most 1 | 0.64 | 0.96 | 0.85 | met |
| loop_trip (mV) | 185 to 190 | 186.5 | 180.9 | 192.1 | missed at ss_cold and ff_hot, pending |
| loop_trip_sigma (mV, 30 samples) | at most 6.8 | 4.96 | 4.32 | | met |
| loop_trip_3sigma (mV, 30 samples) | 155.3 to 213.8 | 172.1 to 201.9 | 167.4 to 193.4 | 174.7 to 211.0 | met |
| comparator_delay (ns at 0.1 mV) | at most 15 | 3.2 | no decision at 0.7 V | 2.3 | missed at ss_cold, pending |
| comparator_negative (-1 mV right at 0.3 and 0.7 V) | right | right | wrong at 0.7 V | right | missed at ss_cold, pending |
| amplitude_step (%) | at most 9 | 8.79 | 8.56 | 8.52 | met |
| sleep_current, sleep_current_hot (nA, power-down) | at most 500 at tt, 3000 at ff_hot | 29.5 | | 1187 | met |
| wake_time (ns, from power-down) | at most 500 | 204.1 | 187.8 | 206.6 | met |
| cold_bias_code (code from nbias at 0 V less code settled) | 0 | 0 | | | met |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | | | met |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, at least 0 ns | 0, 0.374 ns, 0.125 ns | | | met |

The table above is from revision 75ce59f, before the fine bank and the
prescaler joined the tank and before the iref power-down switch was
widened (design failure 53). With them (fine code 32, prescaler off, as
with fll_en low), `signoff sim` of `whole` at revision 14dd229 gave, at
tt, ss_cold and ff_hot: bank code 12, 7 and 18; frequency 1501.3, 1501.7
and 1501.7 MHz (halving 0.209 MHz); amplitude 207.4, 202.0 and 209.2 mV
at tail codes 9, 5 and 14; LO 203.2, 194.9 and 205.5 mV; start-up 17.7,
18.4 and 16.4 ns; power 316.0 uW at tt; the search from a cold bias at
tt ended at code 9, as the settled one did. iref comes from the bench bias block
(benches/bias_block.inc), which delivers 10.52, 10.68 and 10.43 uA at tt,
ss_cold and ff_hot. The amplitude and LO scale with the current
delivered. At the crossing ss_cold_bcs the same bench gave 186.3 mV at
tail code 0 (crossings row amplitude_cold_fast_passives), where the
previous switch gave 133.2 mV. The datasheet, sections 4 and 13, gives
these runs and the power-down and wake-up figures in full.

The `.ci/run` of revision ed04d71 failed: cloned under a path with
capitals, every `whole` run lost its logic (design failure 52, fixed in
the deck runner at d61a131). The CI run at the landing of revision
d3e40da passed in 4230 s, by the record of the project's issues; its log
is not kept here. In the run of ed04d71 the other rows gave the figures
of section 14 of the datasheet, the five planted faults were caught, and
the main configuration took 4320 s (352.6 core-minutes) beside the
crossings' 3395 s. The `.ci/run` on a clean clone of revision 58b1e42
exited 0, its `whole` runs giving the figures above at the three corners
and at ss_cold_bcs (below).

Power in parentheses is outside the row, which holds at tt only. The
analog macro osc_analog (135.7 x 333.0 um) and each drawn block pass the
kit's DRC and LVS in their own configurations and give SIGNOFF PASS, the
macro with its LEF check and its tank rows, but the comparator, which is
OPEN on its delay and -1 mV rows at ss_cold, where it does not fire at
0.7 V common mode (design failures 37 to 42). The crossings configuration
is OPEN on code0_below_trip at ff_cold_bcs (198.3 mV at code 0 in the
runs of ed04d71 and 58b1e42). In the run of 58b1e42 six samples of
`whole` at tt gave 187.1 to 210.5 mV, mean 198.9 mV and sigma 9.6 mV,
over the plan's 7 mV (pending as amplitude_sigma); the trip's 30 samples
meet their rows.

The `.ci/run` on a clean clone of revision 58b1e42 with HOME empty exited
0 after 5114 s (85.2 min) on 8 cores and 546 core-minutes, over the 30 min
aim (pending as ci_time). The main configuration runs with 6 jobs beside a
lane of 2 that takes the crossings and then the block and macro
configurations; the crossings' `whole` run at ss_cold_bcs took 1465 s.
The run of revision c4b9f9a, the same circuit and benches with the block
configurations after the main one and the frequency calibration's rows
last, gave the same figures and took 6349 s. Each configuration's CPU
time, its simulators' included, and its wall time in the run of 58b1e42
are listed below.

| Configuration | CPU (core-minutes) | Wall (min) |
|---|---|---|
| oscillator (main, 6 jobs) | 435.3 | 84.5 |
| crossings (2 jobs, beside the main) | 97.3 | 60.9 |
| osc_peak_detector (2 jobs, after the crossings) | 4.5 | 2.5 |
| osc_comparator (2 jobs) | 4.8 | 3.1 |
| osc_buffer (2 jobs) | 1.7 | 1.1 |
| osc_analog (2 jobs) | 1.1 | 0.7 |
| osc_tail_dac (2 jobs) | 0.8 | 0.5 |
| osc_cap_bank (2 jobs) | 0.4 | 0.2 |
| osc_core (2 jobs) | 0.3 | 0.2 |
| all | 546.2 | 85.2 for the CI run |

The revision after 58b1e42 changes documents and the reasons of pending
rows; CI was not run on it.

The slowest run of each bench under CI's load in the run of revision
58b1e42 is listed below with the time summed over its runs, each from its
run folder's file times. The slowest `whole` run, at tt with its search
from a cold bias, took 36.6 of its 75 min time-out, within half by under a
minute (2549 s, over half, in the run of c4b9f9a; pending as whole_time);
every other slowest run took at most half its time-out.

| Bench | Runs | Slowest (s) | Sum (min) |
|---|---|---|---|
| whole (with the cold-bias search at tt) | 9 | 2193 | 211.8 |
| trip | 93 | 50 | 55.2 |
| step (crossings) | 8 | 386 | 42.5 |
| model_fll | 3 | 835 | 40.5 |
| range (crossings) | 8 | 301 | 30.6 |
| whole at ss_cold_bcs (crossings) | 1 | 1465 | 24.4 |
| control | 3 | 286 | 13.9 |
| count | 3 | 292 | 13.9 |
| model | 3 | 287 | 13.5 |
| tuning | 3 | 435 | 12.4 |
| step | 3 | 244 | 11.9 |
| wake | 3 | 243 | 11.2 |
| range | 3 | 205 | 9.0 |
| detector | 12 | 44 | 6.6 |
| flow | 1 | 395 | 6.6 |
| sleep | 2 | 153 | 5.0 |
| comparator | 3 | 87 | 4.1 |
| logic, fine_bank, buffer, dac, bank, core, kit_rules, buffer (crossings) | 20 | 16 | 2.1 |

### Frequency calibration

The rows of the frequency calibration are the project's own, each with
its derivation beside it in signoff/oscillator.toml. The table gives the
`signoff sim` runs of revision 63e8b08 and its working tree (prescaler,
fine bank, count, model_fll) and `make logic-bench` on the model made from
the model_fll runs (datasheet, section 14).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| count_error (cycles, count bench) | at most 1 | 1 | 3944 | 0 | missed at ss_cold, pending |
| prescaler_pull (%, count bench) | at most 0.05 | 0.0096 | 0.0218 | 0.0025 | met |
| fine_lsb (MHz, fine bank at 100 mV a side) | at most 0.35 | 0.303 | 0.281 | 0.320 | met |
| fine_monotonic (MHz, smallest step) | at least 0.1 | 0.302 | 0.280 | 0.320 | met |
| fine_range (MHz) | at least 16.6 | 19.06 | 17.70 | 20.13 | met |
| fine_lsb_tank (MHz, loaded tank) | at most 0.35 | 0.327 | 0.313 | 0.346 | met |
| bank_residual (logic bench, 9 cases) | at most 1 | 0.05 to 0.37 over the corners and the inductance 4 % either side | | | met |
| fll_error (%, logic bench, 9 cases) | at most 0.2 | 0.040 to 0.058 over the corners and the inductance 4 % either side | | | met |

The prescaler does not count at ss_cold (design failure 49), the
transistor run from reset is not recorded, and the two blocks are not
drawn yet; each stands in signoff/pending.

Open items are listed in signoff/pending, which CI prints.

## Commands

The whole circuit at the typical corner, with its figures printed:

    make whole

The drawn blocks, written to build/gds/:

    make layout

Every bench once at each crossing of the specification's ranges, outside
CI, with the record written by doc/crossings.py into doc/crossings.rst:

    make crossings

The model's curves against tank runs at the three corners (for
doc/plots.py), the wake-up 10 C either side of the calibration at tt, and
the model amplitudes that the logic bench's stand-in follows (typed into
benches/logic_model.svh by benches/write_logic_model.py):

    make sweep
    make drift
    make logic-model

The transistor run from reset through the amplitude and bank searches at
5 ps, at three corners (hours of CPU a corner; not recorded yet):

    make calibrate

The extracted netlists of the DAC and buffer with their DC fingers
joined, and a bench run with every block finger by finger:

    make joined
    make bench-fingers BENCH=trip

The tests (pytest on the measurement code, the finger-joining script and
the kit-rule script, then `signoff run` on every configuration in
signoff/, the main one beside a lane of the others, each log ending with
its CPU and wall time):

    make test

`.ci/run` installs what CI needs and calls `make test`.

## Tools

The project needs ngspice 45 with d_cosim and the Icarus Verilog shared
library (ivlng), Icarus Verilog 13, KLayout 0.30 with the kit's PCells,
Magic and Netgen (which signoff runs for extraction and LVS), Python 3
with NumPy, pytest and the klayout module, OpenROAD and Yosys with the
stock OpenROAD flow scripts under `$FLOW_HOME` (flow/run_flow.py takes
logic/osc_sar.sv to a routed block), the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`, and `signoff`, the project's sign-off command.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a file: the six leaf blocks, the prescaler and the fine bank, the analog macro osc_analog, the inductor model, the logic boundary and the top level; write_dac.py and write_bank.py type out the DAC and bank unit arrays; join_fingers.py joins the fingers of DC devices in an extracted netlist |
| layout/ | one klayout.db script for each of the six drawn blocks and one for the analog macro and its LEF abstract, and the project's own kit-rule script (LU.b and wide-line spacing) |
| logic/ | the amplitude, bank and fine searches in synthesisable SystemVerilog (osc_sar.sv), the window counter (osc_count.sv) and the co-simulation wrapper |
| benches/ | ngspice decks, one per block, the trip, range, step and tuning benches, the macro's tank capacitance, the power-down current (sleep) and the wake-up from power-down (wake), the bench bias block for the iref pin (bias_block.inc), the whole circuit with its command (whole.py), the model's decks and its command benches (model.py, sweep.py, drift.py), the logic bench and its generated model table, and lc_step.sp, the time-step error on an ideal LC (run by hand) |
| osc/ | measurement code (zero crossings, envelopes, start-up, settle cycles, power), the model's equations (model.py), its block runs (model_runs.py) and the deck runner (spice.py) |
| flow/ | the stock OpenROAD flow of the search logic: its settings, constraints and driver script |
| tests/cases/ | tests of the measurement code, the model, the finger-joining script and the kit-rule script, and the planted faults |
| signoff/ | the configurations, the shared benches, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, crossings and plots |
