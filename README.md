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
each corner. Every figure comes from the `.ci/run` on a clean clone of
revision 02a57bb, with HOME empty (exit 0). The core, tail DAC and bank are
simulated from their extracted layouts, and the detector, comparator,
buffer and logic boundary from their schematics. The bank code is set by
hand to 16 until the model picks it.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| frequency (MHz) | 1491 to 1509 | 1500.0 | 1468.7 | 1532.1 | met at tt only, pending |
| startup (ns) | at most 200 | 16.4 | 18.7 | 16.0 | met |
| amplitude (mV) | 160 to 240 | 208.7 | 196.2 | 206.9 | met |
| amplitude_mismatch (mV, 6 samples at tt) | 160 to 240 | 192.9 to 213.9, sigma 9.2 | | | met |
| settle (cycles) | at most 40 | 16 | 16 | 16 | met |
| power (uW) | at most 500 at tt | 312.9 | (244.9) | (389.4) | met |
| lo_typical, lo (mV) | at least 150 | 200.8 | 195.3 | 195.9 | met |
| calibrated tail code | | 9 | 5 | 13 | |
| loop_trip (mV) | 185 to 190 | 188.7 | 181.3 | 188.2 | missed at ss_cold, pending |
| loop_trip_sigma (mV, 30 samples at tt) | at most 6.8 | 8.36 | | | missed, pending |
| loop_trip_3sigma (mV) | 155.3 to 213.8 | 161.5 to 211.6 | | | met |
| amplitude_step (%) | at most 9 | 8.82 | 8.97 | 8.64 | met |
| bank_span (fF a side at code 31) | at least 700 | 785.5 | 853.2 | 717.8 | met |
| bank_reach (error over half a step) | at most 1 | 0.83 | 1.00 (0.997) | 0.51 | met |
| phase_noise (dBc/Hz) | at most -102 | | | | model not built, pending |
| model_agreement (%) | at most 10 | | | | model not built, pending |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | | | met |
| flow rows | | | | | flow not built, pending |

Power in parentheses is outside the row, which holds at tt only. The
drawn blocks pass the kit's DRC and LVS in their own configurations
(signoff/osc_core.toml, osc_tail_dac.toml and osc_cap_bank.toml, SIGNOFF
PASS), and the project's kit-rule script finds no LU.b or wide-line spacing
fault in them. The crossings of the ranges are recorded in
doc/crossings.rst (make crossings at revision 4d421ce), and
signoff/crossings.toml keeps the code-range and amplitude-step rows at
eight crossings; code 0 is above the trip at the three cold crossings with
fast passives and stays on the pending list. The transient's 20 ps step
reads an ideal 1.5 GHz LC 4.4 MHz low (benches/lc_step.sp).

The `.ci/run` above took 1295 s (21.6 min) on 8 cores, within the 30 min
aim. A `whole` run takes 420 s of CPU on one core when run alone, over
the 6 min aim. Summed from the run folders' times in that CI run, where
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

The tests (pytest on the measurement code and the kit-rule script, then
`signoff run` on every configuration in signoff/, side by side):

    make test

`.ci/run` installs what CI needs and calls `make test`.

## Tools

The project needs ngspice 45 with d_cosim and the Icarus Verilog shared
library (ivlng), Icarus Verilog 13, KLayout 0.30 with the kit's PCells,
Magic and Netgen (which signoff runs for extraction and LVS), Python 3
with NumPy, pytest and the klayout module, the IHP SG13G2 kit under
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
| benches/ | ngspice decks, one per block, the trip, range, step and tuning benches and the whole circuit, the whole run's post script, and lc_step.sp, the time-step error on an ideal LC (run by hand) |
| osc/ | measurement code (zero crossings, envelopes, start-up, settle cycles, power) |
| tests/cases/ | tests of the measurement code and the kit-rule script, and the planted faults |
| signoff/ | the configurations, the shared benches, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, crossings and plots |
