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
analog blocks are drawn by klayout.db scripts from the kit's PCells, pass
the kit's DRC and LVS, and are simulated from their extracted netlists.
The top level's wiring between blocks and the kit cells at the logic
boundary are still schematics.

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
each corner, on the six extracted analog blocks and the schematics of the
top level's wiring and the logic boundary, from the `.ci/run` on a clean
clone of revision 1f50093 with HOME empty (exit 0, 4167 s). The bank
code is the model's pick in each run. The rows phase_noise,
model_agreement and model_frequency come from the model bench, whose
parameters come from block and tank runs on the same netlists at the same
corner; the others from transistor runs.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| frequency (MHz, at 2.5 ps) | 1491 to 1509 | 1500.3 | 1502.4 | 1499.9 | met |
| frequency_halving (MHz, 5 to 2.5 ps) | at most 0.3 | 0.210 | 0.212 | 0.209 | met |
| frequency at the 20 ps step of whole (MHz) | | 1495.7 | 1497.7 | 1495.4 | |
| bank code (model) | | 16 | 10 | 23 | |
| startup (ns) | at most 200 | 17.7 | 18.4 | 17.1 | met |
| amplitude (mV) | 160 to 240 | 192.4 | 188.7 | 206.8 | met |
| amplitude_mismatch (mV, 6 samples at tt) | 160 to 240 | 191.5 to 209.0, sigma 6.66 | | | met |
| settle (cycles) | at most 40 | 18 | 18 | 18 | met |
| power (uW) | at most 500 at tt | 306.5 | (239.2) | (396.6) | met |
| lo_typical, lo (mV) | at least 150 | 194.3 | 189.9 | 203.3 | met |
| phase_noise (dBc/Hz, estimate) | at most -102 | -109.9 | -111.5 | -108.6 | met |
| phase_noise_stretch (estimate) | at most -107 | -109.9 | -111.5 | -108.6 | met, gates nothing |
| model_agreement (%) | at most 10 | 1.32 | 1.90 | 1.25 | met |
| model_frequency (error over half a step) | at most 1 | 0.37 | 0.77 | 0.18 | met |
| loop_trip (mV) | 185 to 190 | 186.5 | 180.9 | 192.1 | missed at ss_cold and ff_hot, pending |
| loop_trip_sigma (mV, 30 samples) | at most 6.8 | 4.91 | 4.60 | | met |
| loop_trip_3sigma (mV, 30 samples) | 155.3 to 213.8 | 171.9 to 201.4 | 166.5 to 194.1 | 175.3 to 208.7 | met |
| comparator_delay (ns at 0.1 mV) | at most 15 | 3.2 | no decision at 0.7 V | 2.3 | missed at ss_cold, pending |
| comparator_negative (-1 mV right at 0.3 and 0.7 V) | right | right | wrong at 0.7 V | right | missed at ss_cold, pending |
| amplitude_step (%) | at most 9 | 8.89 | 8.99 | 7.77 | met |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | | | met |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, at least 0 ns | 0, 0.390 ns, 0.137 ns | | | met |

Power in parentheses is outside the row, which holds at tt only. The six
drawn blocks pass the kit's DRC and LVS and are extracted in their own
configurations (signoff/osc_core.toml, osc_tail_dac.toml,
osc_cap_bank.toml, osc_peak_detector.toml, osc_comparator.toml and
osc_buffer.toml). Each gives SIGNOFF PASS but the comparator's, which is
OPEN on its delay and -1 mV rows at ss_cold. The comparator bench drives
its inputs through the detector's measured output (5.5 kOhm and its
0.49 pF hold capacitor); there the comparator does not fire at 0.7 V common
mode at ss_cold, where its PMOS pair has about 0.35 V of gate drive, and it
decides 1 mV right up to 0.65 V (design failure 37). In the loop det sits
near 0.44 V at ss_cold. Mid nodes equalised in reset (19.3 ns there) and
wider pairs (10.2 to 13.0 ns) were drawn and tried: the wider pairs raised
the trip's sigma at ff_hot to 7.7 to 8.5 mV, and the equaliser left the mid
nodes defined by leakage alone with the clock held low, where the tuning
bench's operating point failed in CI (design failures 39, 40 and 42). The
project's kit-rule script finds no LU.b or wide-line spacing fault in the six blocks. The frequency row reads the
settled tank at the calibrated codes at 2.5 ps, and the 20 ps step of the
whole run reads 4.5 to 4.7 MHz lower. The crossings of the ranges are
recorded in doc/crossings.rst (make crossings on the six extracted blocks,
revision 97bf41d with the detector bench of 3bdec7c, and the comparator
bench of 3bdec7c run again at each crossing), and signoff/crossings.toml
keeps the code-range and amplitude-step rows at eight crossings and the
buffer's gain at 85 C with slow passives and low supplies (0.862). Code 0
is above the trip at the three cold crossings with fast passives and stays
on the pending list. At that hot crossing ``whole`` gives an LO of
160.5 mV.

The `.ci/run` of revision 1f50093 took 4167 s (69.5 min) on 8 cores, over
the 30 min aim (listed as ci_time). Every configuration passed or was OPEN
with only pending rows failing: the main configuration 48 of 51 spec items
(loop_trip, comparator_negative and comparator_delay open), faults 4 of 4,
lock passed; crossings OPEN (code0_below_trip); osc_comparator OPEN
(comparator_negative and comparator_delay); osc_core, osc_tail_dac,
osc_cap_bank, osc_peak_detector and osc_buffer PASS. `make test` prints
each configuration's CPU time, its simulators' included, and its wall
time:

| Configuration | CPU (core-minutes) | Wall (min) |
|---|---|---|
| oscillator (main) | 428.3 | 69.5 |
| crossings | 60.7 | 18.1 |
| osc_peak_detector | 5.6 | 4.0 |
| osc_comparator | 5.2 | 5.2 |
| osc_buffer | 2.3 | 2.7 |
| osc_tail_dac | 1.0 | 1.1 |
| osc_cap_bank | 0.5 | 0.8 |
| osc_core | 0.4 | 0.9 |
| all | 504.0 | 69.5 for the CI run |

The same benches took 423 core-minutes in the CI run of revision 714f478
(58.9 min), before whole's tolerances were loosened; the rise was not
measured apart and is not explained.

The 504 core-minutes fill 8 cores for 63 min however they are packed.
Within the main configuration, runs alone on an idle core give about
158 core-minutes for the 93 trip runs (1.7 min each) and about 130 for
the nine `whole` runs (14.5 min each, of which its deck 13.0): these two
need 36 min of 8 cores by themselves, because each finger of the
extracted blocks is a device (about 600 MOS devices in `whole`, 400 in
the trip bench). Netlists with parallel fingers joined were 3.6 times
faster but draw the kit's mismatch once a group, which raised the trip's
sigma at tt from 4.91 to 7.8 mV, so they are not used (design failures 35
and 36). `whole` with its model part and fine-step window takes about
14.5 min of CPU at tt, over the plan's 7 min (whole_time); its deck now
runs with abstol 0.1 nA and vntol 10 uV, which moved its figures by at
most 0.15 mV and took 654 s of CPU with the other cores busy against 781 s
alone; the gain was not measured on an idle core (design failure 41). The
detector
bench now runs at 40 ps trapezoidal steps (a third of its former CPU, trip
within 0.07 mV).

Revisions after 1f50093 change only this README, the pending reasons and
notes; CI was not run on them.

The datasheet (doc/datasheet.rst) holds the block rows at each corner, the
pins, the layout and the plots. Open items are listed in signoff/pending,
which CI prints.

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
`signoff run` on every configuration in signoff/, side by side, each log
ending with its CPU and wall time):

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
| layout/ | one klayout.db script for each of the six drawn blocks, and the project's own kit-rule script (LU.b and wide-line spacing) |
| logic/ | the search in synthesisable SystemVerilog and its co-simulation wrapper |
| benches/ | ngspice decks, one per block, the trip, range, step and tuning benches, the whole circuit with its command (whole.py), the model's decks and its command benches (model.py, sweep.py, drift.py), the logic bench and its generated model table, and lc_step.sp, the time-step error on an ideal LC (run by hand) |
| osc/ | measurement code (zero crossings, envelopes, start-up, settle cycles, power), the model's equations (model.py), its block runs (model_runs.py) and the deck runner (spice.py) |
| flow/ | the stock OpenROAD flow of the search logic: its settings, constraints and driver script |
| tests/cases/ | tests of the measurement code, the model and the kit-rule script, and the planted faults |
| signoff/ | the configurations, the shared benches, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, crossings and plots |
