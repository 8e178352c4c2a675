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

RESULTS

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
| benches/ | ngspice decks, one per block, the trip, range and tuning benches and the whole circuit, and the whole run's post script |
| osc/ | measurement code (zero crossings, envelopes, start-up, settle cycles, power) |
| tests/cases/ | tests of the measurement code and the kit-rule script, and the planted faults |
| signoff/ | the configurations, the shared benches, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, crossings and plots |
