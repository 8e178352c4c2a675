# 1.5 GHz micropower LC oscillator on IHP SG13G2

This IP is a 1.5 GHz LC oscillator for the local-oscillator and wake-up path
of a low-duty-cycle sensor-node radio, on IHP SG13G2 with sg13_lv devices,
cap_cmim and rsil. A cross-coupled NMOS pair biased near weak inversion
cancels the loss of two 10 nH inductors. A 5-bit tail DAC sets the current,
a 5-bit switched-MIM bank sets the frequency, and at each reset a
successive-approximation search in SystemVerilog sets the lowest tail code
at which a replica-referenced peak detector and a StrongARM comparator see
the amplitude target. The detector and comparator are switched off after
the search. A common-source buffer drives the mixer's 50 fF inputs. The
core, tail DAC and capacitor bank are drawn by klayout.db scripts from the
kit's PCells, pass the kit's DRC and LVS, and are simulated from their
extracted netlists.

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
```

## Results

The table gives the specification's rows and the project's main rows at
each corner, on the extracted core, DAC and bank and the schematics of the
detector, comparator, buffer and logic boundary, from the `.ci/run` on a
clean clone of revision 3ca40f9 with HOME empty (exit 0, 1321 s). The
`.ci/run` of revisions d7a7328 and e596c2d, each on a clean clone with
HOME empty, gave the same figures in this table (exit 0, 1204 s and
1241 s). The bank code is the model's pick in each run. The rows
phase_noise, model_agreement and model_frequency come from the model
bench, whose parameters come from block and tank runs on the same
netlists at the same corner; the others from transistor runs.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| frequency (MHz) | 1491 to 1509 | 1499.1 | 1501.2 | 1498.8 | met |
| bank code (model) | | 16 | 10 | 23 | |
| startup (ns) | at most 200 | 17.7 | 18.3 | 16.4 | met |
| amplitude (mV) | 160 to 240 | 193.7 | 189.6 | 208.4 | met |
| amplitude_mismatch (mV, 6 samples at tt) | 160 to 240 | 193.0 to 211.0, sigma 8.3 | | | met |
| settle (cycles) | at most 40 | 18 | 18 | 18 | met |
| power (uW) | at most 500 at tt | 306.5 | (239.4) | (396.6) | met |
| lo_typical, lo (mV) | at least 150 | 191.6 | 187.0 | 200.1 | met |
| phase_noise (dBc/Hz, estimate) | at most -102 | -110.0 | -111.5 | -108.7 | met |
| phase_noise_stretch (estimate) | at most -107 | -110.0 | -111.5 | -108.7 | met, gates nothing |
| model_agreement (%) | at most 10 | 1.07 | 1.83 | 0.67 | met |
| model_frequency (error over half a step) | at most 1 | 0.09 | 0.53 | 0.50 | met |
| loop_trip (mV) | 185 to 190 | 188.7 | 181.3 | 188.2 | missed at ss_cold, pending |
| loop_trip_sigma (mV, 30 samples at tt) | at most 6.8 | 8.36 | | | missed, pending |
| loop_trip_3sigma (mV) | 155.3 to 213.8 | 161.5 to 211.6 | | | met |
| amplitude_step (%) | at most 9 | 8.82 | 8.97 | 8.64 | met |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | | | met |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, at least 0 ns | 0, 0.390 ns, 0.137 ns | | | met |

Power in parentheses is outside the row, which holds at tt only. The
drawn blocks pass the kit's DRC and LVS in their own configurations
(signoff/osc_core.toml, osc_tail_dac.toml and osc_cap_bank.toml, SIGNOFF
PASS), and the project's kit-rule script finds no LU.b or wide-line spacing
fault in them. The crossings of the ranges are recorded in
doc/crossings.rst (make crossings at revision 896c5a9), and
signoff/crossings.toml keeps the code-range and amplitude-step rows at
eight crossings; code 0 is above the trip at the three cold crossings with
fast passives and stays on the pending list. At the crossings ``whole``
ran at the model's bank code, from 1497.4 to 1501.3 MHz, with the model's
frequency within 1.9 MHz of the transistors'. The transient's 20 ps step reads an ideal 1.5 GHz LC
4.4 MHz low (benches/lc_step.sp); the model's fit run takes the same step.

The `.ci/run` of revision 3ca40f9 took 1321 s (22.0 min) on 8 cores,
within the 30 min aim, with one other sign-off run beside it at low
priority; those of revisions d7a7328 and e596c2d took 1204 s (20.1 min)
and 1241 s (20.7 min) with nothing beside them. A `whole` run with its model part took 396 s of user CPU at
ss_cold (signoff sim at revision ebe3949), inside the plan's 7 min; its
deck alone took about 375 s, over the 6 min aim (listed as whole_time). Summed from the run folders' times in that CI run, where
the configurations run side by side and share the cores, the runs took
these minutes: the main configuration's nine `whole` runs 105.6, its 33
trip runs 20.7, its other benches 21.5 and its three faults 1.5; the
crossings' range and step runs 52.5; the three drawn blocks 1.8.

The datasheet (doc/datasheet.rst) holds the block rows at each corner, the pins, the
layout and the plots. Open items are listed in signoff/pending, which CI
prints.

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

The tests (pytest on the measurement code and the kit-rule script, then
`signoff run` on every configuration in signoff/, side by side):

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
| ip/ | one subcircuit a file: the six leaf blocks, the inductor model, the logic boundary and the top level; write_dac.py and write_bank.py type out the DAC and bank unit arrays |
| layout/ | one klayout.db script for each drawn block, and the project's own kit-rule script (LU.b and wide-line spacing) |
| logic/ | the search in synthesisable SystemVerilog and its co-simulation wrapper |
| benches/ | ngspice decks, one per block, the trip, range, step and tuning benches, the whole circuit with its command (whole.py), the model's decks and its command benches (model.py, sweep.py, drift.py), the logic bench and its generated model table, and lc_step.sp, the time-step error on an ideal LC (run by hand) |
| osc/ | measurement code (zero crossings, envelopes, start-up, settle cycles, power), the model's equations (model.py), its block runs (model_runs.py) and the deck runner (spice.py) |
| flow/ | the stock OpenROAD flow of the search logic: its settings, constraints and driver script |
| tests/cases/ | tests of the measurement code, the model and the kit-rule script, and the planted faults |
| signoff/ | the configurations, the shared benches, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, crossings and plots |
