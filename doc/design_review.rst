Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete failing cases through it by hand. A second reading of
the plan and the specification added three more cases. The table below keeps
each case with its severity, its fix and the run or test that covers it, and
says whether that run exists yet.

1. Findings
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Reset released with en low, or en low during a search: every trial
       reads below target and the search ends at code 31.
     - breaks amplitude
     - en reaches the logic through a kit buffer and a two-flop
       synchroniser. The search runs only while en is high, is abandoned
       with code 0 and det_en low when en falls, and restarts when en rises.
     - ``whole`` releases reset with en low. The logic bench ``logic``
       (rows logic_bench and logic_reset) and the boundary deck
       ``control`` run the other sequences.
   * - R2
     - The two followers share the sink that the replica carries alone, so
       a single-follower droop trips at 132 mV.
     - breaks amplitude
     - The replica carries the detector's whole sink current, with a
       threshold near 66 mV, for a loop trip near 188 mV at tt.
     - block bench ``detector``, trip at -20, 27 and 85 C.
   * - R3
     - Small followers give 6.5 to 7 % of amplitude error at 3 sigma.
     - breaks amplitude at 3 sigma
     - Followers and replica of 26 um2 at L = 1 um, comparator inputs of
       20 um2.
     - row amplitude_mismatch (6 samples of ``whole``).
   * - R4
     - The last DAC step is 7 to 12 % of amplitude at the corners.
     - eats margin
     - Superseded by R16 and P1: a base of 35 units under an LSB of three
       units of 2.5 uA.
     - block bench ``dac`` (row dac_step), row amplitude.
   * - R5
     - Full scale sized for 200 mV saturates the code hot with wcs rsil.
     - eats margin
     - Full scale of 327 uA at tt and 309 uA at ss_cold.
     - block bench ``dac`` (row dac_full_scale); bench ``range`` (row
       code29_above_trip) at the hot crossings with wcs rsil.
   * - R6
     - An AC-coupled buffer at a fixed gate bias draws more current with
       swing, up to 524 uW in all.
     - breaks power
     - A source sink from nbias on each side, bypassed by cap_cmim.
     - block bench ``buffer`` (row buffer_current_rise), row power.
   * - R7
     - The model's frequency from one reference code misses the calibrated
       code's gate charge and the detector's load.
     - eats frequency margin
     - The model's reference transient runs at its predicted tail code with
       det_en low and the buffer loaded.
     - not built yet (the model).
   * - R8
     - The bank LSB scales with cap_cmim.
     - minor
     - Budgets corrected.
     - block bench ``bank`` at every corner.
   * - R9
     - A noise floor during the search only leaves a restart to grow from
       about 1e-16 V.
     - minor
     - The seeded trrandom source across the tank stays on for the whole
       run. It is sized from 4kT/R of the tank's loss over 2.5 GHz, not yet
       from .noise.
     - ``whole`` (a mid-search en drop is not in it yet).
   * - R10
     - Start-up taken against the final amplitude passes a dead wake-up.
     - minor
     - Start-up is taken against the amplitude settled before the disable,
       and a wake-up below half of it fails.
     - test ``test_dead_wakeup_fails``.
   * - R11
     - The tank sits I*R_s below vdd, which raises the trip.
     - minor
     - Budgeted. The detector bench drives the tank at that DC level.
     - block bench ``detector`` at ff_hot.
   * - R12
     - With vdd at 0.88 V and vddh at 1.08 V the PMOS threshold source has
       0.12 V across it.
     - minor, at a crossing
     - A weak-inversion PMOS of 160/2 um at 40 uA.
     - crossing tt_core_high of ``make crossings`` (doc/crossings.rst),
       where the threshold falls to 63 mV and the loop's trip to 172.5 mV.
   * - R13
     - Nine whole runs of 5 to 10 min each were not counted in CI time.
     - eats CI time
     - Saved nodes only, one thread a run, trapezoidal integration at
       reltol 1e-3. The run takes about 9 min on one core, above the
       6 min aim.
     - CI time of each landing.
   * - C1
     - A tail code calibrated cold is kept when the node warms up. With iref
       following 1/R_rsil the tail current falls and the oscillator may not
       restart hot, while cal_done stays high.
     - breaks start-up
     - The datasheet requires a new calibration (a pulse on rst_n) whenever
       the temperature has moved by more than 10 C since the last one.
     - not run yet: a wake-up 10 C away from the calibration temperature,
       in both directions, is on the pending list.
   * - C2
     - The binding rows are never run on the extracted core. 15 fF more
       wiring a side moves the frequency by 0.67 %.
     - breaks frequency
     - Once the core, DAC and bank are drawn, their extracted netlists go
       into ``osc_top`` for ``whole`` and for the model's block runs.
     - ``whole``, the trip bench and every block bench simulate the
       extracted core, DAC and bank (signoff/benches.inc.toml).
   * - C3
     - A short low pulse on en between two clock edges is missed by the
       synchroniser, the collapsed trial keeps its bit and a high code is
       stored with cal_done high.
     - breaks amplitude
     - Both synchroniser flops clear asynchronously while en is low, so any
       low pulse abandons the search, with clk_ref running or stopped.
     - logic bench ``logic`` and boundary deck ``control`` (a 30 ns pulse
       and a stopped clock), and the planted fault synchroniser_no_clear.

2. Review of the first circuit
------------------------------

A review of the landed schematic read ``whole`` at tt trial by trial, six
mismatch samples of ``whole``, ten samples each of the detector and
comparator benches, and ``whole`` at six crossings. Each case below stands
with its fix and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Six samples of ``whole`` spanned 168.8 to 237.3 mV (sigma 25.1 mV);
       the detector's trip had a sigma of 12.9 mV.
     - breaks amplitude in production
     - Hand analysis from the kit's mismatch parameters placed the main
       terms in the iref diode and the I_th copy (4 and 16 um2) and the
       3.2 um2 sinks; the trip bench's samples now show the threshold and
       the comparator's offset as the largest terms. The DAC unit is now
       1 x 2 um at 2.5 uA (gm/ID near 11), the diode four units, the I_th
       copy 32 um2 and the sinks 6 um2, all with the unit's finger.
     - bench ``trip``, 30 samples: rows loop_trip_sigma (8.36 mV, open)
       and loop_trip_3sigma (met); row amplitude_mismatch (six samples of
       ``whole``, 192.9 to 213.9 mV, sigma 9.16 mV, in the CI run of
       revision 02a57bb).
   * - R15
     - The loop tripped near 198.6 mV against a sine bench's 184.9 mV, and
       the final amplitude was 220 mV at tt.
     - eats margin
     - The trip is set on bench ``trip``, a current-driven tank loaded by
       the detector as in the loop, with det_en, the gated clock and the
       comparator's output. In a schematic run of ``whole`` at tt, with the
       earlier 2 x 4 um unit, the loop's trials put the trip between 182.2
       and 195.8 mV, where the bench reads 188.7 mV. The CI run of revision
       02a57bb gives 208.7 mV at tt after calibration, at code 9.
     - row loop_trip at three corners (open at ss_cold); row amplitude.
   * - R16
     - The DAC step at the calibrated codes was 8 % of amplitude.
     - eats margin
     - Base near 91 uA under an LSB near 7.6 uA at tt, step at most 8.5 %
       of current over all codes. Bench ``step`` runs the search on the
       tank, one run a trial, and reads the amplitude step below the code
       that it settles on.
     - rows dac_step and amplitude_step (at most 9 %) at the corners, and
       amplitude_step_low (at most 12 %) at eight crossings in
       signoff/crossings.toml; row amplitude.
   * - R17
     - Cold with fast passives the search ended at code 0.
     - breaks amplitude at a crossing
     - The lower base leaves the tank below the trip at code 0 at the three
       corners and five crossings. At the three -20 C crossings with fast
       passives code 0 still gives 192 to 205 mV, above the trip, and the
       case stays open; a base low enough breaks the 9 % of dac_step.
     - bench ``range``: rows code0_below_trip and code29_above_trip at the
       corners and, in signoff/crossings.toml, at eight crossings.
   * - R18
     - CI took 18 min and ``whole`` 8.7 min a run.
     - eats CI time
     - Shorter run after calibration, configurations side by side, single
       finger bank devices, noise samples of 1 ns and trials of three
       cycles (design failures 14 and 19), a shorter off time (design
       failure 22) and en raised 100 ns earlier. ``whole`` took 396 s of CPU at ss_cold with
       its model part (signoff sim at revision ebe3949), inside the
       plan's 7 min, but its deck alone about 375 s, still above the 6 min
       aim; the CI run of revision 3ca40f9 took 1321 s on 8 cores.
     - CI time of each landing; open as whole_time.

3. Review of the plan for the drawn blocks and the model
--------------------------------------------------------

A review of the plan for the drawn blocks and the model found the cases
below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - P1
     - A base of 75 uA under 7.5 uA made the first step 10 %.
     - Base of 35 units and LSB of 3 units of 2.5 uA; the start-up margin
       is judged at code 13, 185 uA at nominal iref.
     - rows dac_step and core_startup_margin; the code range is open at
       three cold crossings (row code0_below_trip of
       signoff/crossings.toml).
   * - P2
     - A model fitted on the figure it is judged by agrees by
       construction.
     - The model fits C_fixed and its scale k on one tank run at bank 16
       and the tail code that it predicts, and is judged at tail codes 2
       and 4 either side of that code, at the bank code that it picks. A
       row of the project's own (model_frequency) holds the predicted
       frequency at the pick within half a bank step of 1500 MHz.
     - rows model_agreement and model_frequency (bench ``model``); the
       planted fault bank_unit_small (unit MIM of half the area) fails
       model_frequency.
   * - P3
     - ``whole`` at the crossings inside CI overruns 30 min.
     - Crossings run once outside CI (``make crossings``); only mended
       cases stay as rows on short benches in signoff/crossings.toml.
       ``whole`` runs the model's frequency part first, from its own
       block runs at the same corner and sample, and only the corners'
       frequency is judged.
     - doc/crossings.rst (run of ``make crossings`` at revision 896c5a9,
       ``whole`` at the model's bank code at each crossing);
       signoff/crossings.toml; row frequency.
   * - P4
     - Single-MIM bits fail LVS against unit arrays.
     - The DAC and bank schematics are typed out as unit arrays by
       ip/write_dac.py and ip/write_bank.py; the estimates left the
       drawn blocks.
     - LVS of signoff/osc_core.toml, osc_tail_dac.toml and
       osc_cap_bank.toml.
   * - P5
     - A trip bench without the DAC never draws the iref diode's
       mismatch, and a 3-sigma row alone passes a sigma of 10.7 mV.
     - Bench ``trip`` lists osc_tail_dac; a sigma row stands beside the
       3-sigma row.
     - rows loop_trip_sigma and loop_trip_3sigma.

4. Review of the built specification
------------------------------------

A review of the design with the core, DAC and bank drawn read a clean-clone
CI run, the tank at four time steps, 30 trip samples at ss_cold and at
ff_hot, a fresh draw of ``whole`` samples and osc_top with en low after a
reset. Each case below stands with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The frequency was read at the 20 ps trapezoidal step, 0.30 % below
       the circuit, and the model picked its bank code for that reading.
     - eats the frequency margin
     - ``whole`` reads the settled tank at the calibrated tail code and
       the model's bank code over 16 ns at 5 and 2.5 ps and prints both;
       the model fits its tank run at 5 ps. The picked codes rose by one
       at the corners and at six of the eight crossings (design failure
       26).
     - rows frequency (the 2.5 ps reading) and frequency_halving (at most
       0.3 MHz) at the three corners; row model_frequency.
   * - R20
     - Mismatch was judged at tt only. At ff_hot the trip's sigma was
       10.25 mV and its 3-sigma range 154.8 to 216.3 mV.
     - breaks amplitude at 3 sigma at a corner
     - The trip rows run at the corners, and the comparator's input pair
       and latch PMOS are larger. A fit of 30 samples at ff_hot before the
       change gave 8.5 mV from the comparator's offset (sigma 2.12 mV at a
       detector gain of 0.249), 3.0 mV from the threshold and 5.2 mV from
       the followers, replica and sinks. In the CI run of revision 714f478
       the sigma read 4.91, 4.60 and 5.57 mV at tt, ss_cold and ff_hot, and
       the 3-sigma range 166.5 to 208.7 mV over the three corners.
     - rows loop_trip_3sigma at tt, ss_cold and ff_hot and loop_trip_sigma
       at tt and ss_cold (30 samples each), met; the nominal trip (row
       loop_trip) is open at ss_cold and ff_hot.
   * - R21
     - The comparator's 10 ns delay row rejected the larger input pair,
       although the comparator may decide through its clock's high phase.
     - eats the amplitude margin
     - Delay at most 15 ns at 0.1 mV at every corner, derived from the
       25 ns high phase, a 40 % duty cycle and 5 ns for metastability. The
       input pair is a quad of 40/0.5 um halves (40 um2 a side) and the
       latch PMOS 8/0.5 um. With the bench's sources set to the detector's
       measured output (5.5 kOhm and its 0.49 pF hold capacitor) it does
       not fire at ss_cold at 0.7 V common mode, where its pair has about
       0.35 V of gate drive; it decides up to 0.65 V there, and within
       3.2 and 2.3 ns at tt and ff_hot. Mid nodes equalised in reset
       (19.3 ns at ss_cold) and wider pairs (10.2 to 13.0 ns) were tried
       and withdrawn: the wider pairs raised the trip's sigma at ff_hot,
       and the equaliser left the mid nodes defined by leakage alone while
       the clock is held low. comparator_delay and comparator_negative
       stay open at ss_cold (design failures 32, 37, 39, 40 and 42).
     - block bench ``comparator`` (rows comparator_positive,
       comparator_negative and comparator_delay) in the main
       configuration and in signoff/osc_comparator.toml; the trip rows.
   * - R22
     - With en low after a reset osc_top still draws iref, 11.3 uA at tt
       from vddh, four times the average active power at a 1 % duty cycle.
     - eats the product's power
     - A power-down pin pd opens the iref path and holds nbias at vss; a
       source follower with a sense device recharges nbias on the wake-up
       (datasheet, section 13). Standby (en low) keeps iref, as the
       start-up row needs.
     - bench ``sleep`` (rows sleep_current at tt and sleep_current_hot at
       ff_hot) and bench ``wake`` (row wake_time at three corners), on the
       extracted macro.

5. Review of the plan for the drawn analog, the macro and its sleep
--------------------------------------------------------------------

A review of the plan for drawing the detector, comparator and buffer, the
analog macro and its sleep state found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - P6
     - Cutting iref whenever en is low leaves nbias (about 5.5 pF) to
       recharge from 0 V on 10 uA, and a wake-up after a real sleep
       overruns the 200 ns start-up row.
     - Standby (en low, iref kept) and a separate power-down pin whose
       wake-up is judged from nbias at 0 V.
     - bench ``wake`` from nbias and iref at 0 V (row wake_time, at most
       500 ns at three corners); the start-up row covers standby.
   * - P7
     - A calibration whose bias is still rising reads the ramp and ends
       near code 17.
     - The logic waits a bias-settle count whenever the bias may have
       been off.
     - logic bench cases "cold bias at reset", "cold bias after
       power-down" and "cold bias after reset in power-down", whose bias
       reads below target for five periods (with a wait of one edge they
       end at code 17, as the finding says); row cold_bias_code, a search
       in ``whole`` at tt from a reset in power-down against the run with
       the bias settled; row settle.
   * - P8
     - The trip bench read comp 6 ns after its clock edge, and the
       StrongARM decides only in the clock's high phase.
     - The trip bench reads comp at the next rising edge of clk_ref, as
       the logic does (design failure 27); the delay row follows the high
       phase; the 3-sigma row is the gate at each corner.
     - bench ``trip`` (rows loop_trip, loop_trip_sigma and
       loop_trip_3sigma); row comparator_delay.
   * - P9
     - Section 7 as first written overran the CI time.
     - The fine step runs over 16 ns only; the trip's search takes six
       trials from a bracket centred on the tank's impedance; the detector
       bench runs at 40 ps trapezoidal steps; each configuration's CPU and
       wall time are printed and budgeted in core-minutes (README). The
       other configurations under nice were starved past signoff's
       time-out (design failure 38). Netlists
       with joined fingers were 3.6 times faster but changed the
       mismatch draws (design failures 35 and 36). Power-down and
       wake-up are short decks from the power-down state (``sleep``,
       0.8 us at tt and ff_hot; ``wake``, 0.5 us at three corners), and
       ``whole`` runs on the macro once, in the main configuration; the
       search from a cold bias runs once, at tt, and the mismatch samples
       of ``whole`` skip the fine-step window, which no sampled row reads.
     - CI time of each landing (design review, R23); ci_time and
       whole_time stay open.
   * - P10
     - The LO has 6 % margin at 85 C with slow passives and 0.72/1.08 V,
       and the buffer bench biased from an ideal 10 uA.
     - The buffer bench takes nbias from the tail DAC, its gain row runs
       at that crossing, and the drawn buffer keeps 1.56 fF a side on lo.
     - row buffer_gain_hot_slow of signoff/crossings.toml; ``whole`` at
       ss_hot_wcs gave an LO of 161.0 mV with the drawn buffer (signoff
       sim of revision 9e065dd, detector and comparator still schematic);
       the extraction of the drawn macro, whose buffer sits at the lo
       pins' edge and whose wiring adds nothing to the buffer's own
       1.56 fF a side on lo (datasheet, section 12).

6. Review of the drawn analog
-----------------------------

A review of the landed design with all six blocks drawn found the cases
below, from a ``.ci/run`` on a clean clone, the trip bench in both netlist
views and fresh mismatch draws of ``whole`` at two crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - ``.ci/run`` on a clean clone failed after 112.6 min on 8 cores: the
       eight configurations ran side by side at a load of 16 to 29, and
       signoff's time-out ended six of the nine ``whole`` runs.
     - CI red, nothing lands
     - The DC devices' fingers are joined (R24), each trip trial ends with
       its decision window, and the main configuration and a lane of the
       others run side by side with -j adding up to the cores (design
       failure 43).
     - ``.ci/run`` on a clean clone of revision 05f50b5: exit 0 in 1789 s,
       185.6 core-minutes, each bench's slowest run under half its
       time-out (``whole`` 9.3 of 45 min); of revision 9e72191: exit 0 in
       1861 s, so ci_time stays open.
   * - R24
     - Every finger joined as one ng instance reads another circuit, since
       the kit's PSP gives it 4.5 % less gate capacitance.
     - the faster netlist reads another circuit
     - Only devices with no gate, drain or source on the tank, tail, LO,
       det, ref, a clock or the latch are joined (ip/join_fingers.py, make
       joined), in the DAC, detector and buffer; the finger view stays as
       ``make bench-fingers``.
     - tests/cases/test_join_fingers.py; the comparison of both views in
       the datasheet, section 11 (trip at three corners, ``whole`` at tt,
       the trip's sigma at tt).
   * - R25
     - At the three cold crossings with fast passives the search ends at
       code 0 or 1, where the DAC's step is 11.7 %; one fresh mismatch
       sample of ``whole`` at ff_cold_bcs gave 231.6 mV, over the
       crossings' aim of 225 mV.
     - eats the amplitude margin
     - Not repaired yet: the finer bottom for the search (a lower base
       with a half step, or a sixth bit) was not attempted while the
       frequency calibration was built, and the six mismatch samples of
       ``whole`` at ff_cold_bcs and ss_hot_wcs were not run.
     - open, listed as crossings:spec:code0_below_trip in signoff/pending.

7. Review of the plan for the frequency-locked calibration
-----------------------------------------------------------

A review of the plan for the frequency-locked calibration and the fine
varactor bank found the cases below. The logic, the prescaler and the fine
bank are built as schematics on the macro's tank pins (datasheet, section
14); what is not met stands in signoff/pending under the keys named.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - P11
     - A bank search at tail code 31 ends several bank steps off, because
       one tail code pulls the frequency by about half a bank step at 85 C
       with wcs passives.
     - Amplitude search at the preset bank code, bank search at that tail
       code, amplitude search again, then the fine search.
     - logic/osc_sar.sv runs that order; the logic bench ``logic`` runs
       it on the model of frequency against bank, fine and tail code at
       three corners and the inductance 4 % either side (rows
       bank_residual and fll_error); the model bench ``model`` measures
       the tail code's pull at three corners. The transistor run from
       reset (``make calibrate``) is not recorded (fll_transistor_runs).
   * - P12
     - A rippling divider and a counter sampled at one reference edge read
       eight LO cycles short in one window of three to five.
     - A window gate retimed into the LO's domain; divider and counter
       read while they stand still; the count bench steps the reference
       edge across one divider period.
     - osc_prescaler and logic/osc_count.sv; bench ``prescaler`` (window
       counts against the gated cycles and the LO, runts, stand-still);
       the count bench ``count`` on transistors, two windows with the
       reference edge half a divider period apart (row count_error); the
       logic bench checks every window's count against the cycles its
       stand-in passed; planted fault count_top_bit_not_inverted. The
       prescaler does not count at ss_cold (prescaler_ss_cold).
   * - P13
     - A run at 20 ps counts the integrator's frequency, 0.30 % low.
     - Every counting run at 5 ps, checked once by halving.
     - ``count``, the model's frequency runs and ``make calibrate`` run at
       5 ps; the prescaler bench was run once at 2.5 ps at tt (datasheet,
       section 14).
   * - P14
     - The whole sequence on transistors is some 3 million steps at 5 ps.
     - CI holds a short count deck, tank runs for the model and the logic
       bench on that model; the runs from reset are recorded make targets.
     - benches ``count``, ``model`` and ``logic`` in CI; ``make
       calibrate`` outside it, not yet recorded (fll_transistor_runs).
   * - P15
     - A 5-bit fine bank spans less than the bank search's residual and
       one tail code's pull either side.
     - A 6-bit fine bank, each row the sum of its terms.
     - osc_fine_bank; bench ``fine_bank`` (rows fine_lsb, fine_monotonic,
       fine_range); the model's fine runs on the tank; the rows'
       derivations in signoff/oscillator.toml. The largest step under
       mismatch is listed (fine_lsb_mismatch).

8. Departures from the plan
---------------------------

The following departures were made while designing. Each keeps the plan's
function.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Block
     - Departure and reason
   * - osc_inductor
     - A third port, sub, takes the substrate side of the pi-model, so that
       no element reaches a global node.
   * - osc_buffer
     - The gates are DC-coupled to the tank, which rests at vdd. A coupling
       capacitor with a bias resistor of rsil would load the tank with a few
       kOhm.
   * - osc_tail_dac
     - nbias passes an rsil and cap_cmim filter after the iref diode.
   * - osc_peak_detector
     - The threshold current's copy of iref is cascoded, with its cascode
       bias from a stacked diode fed by a second copy.
   * - osc_top
     - The bank pins pass kit buffers before the bank switches.
   * - osc_cap_bank
     - Each bit has one switch and one pull device a side, each a single
       finger whose width follows the bit's unit count, because Magic
       extracts every finger as a device. The fixed part is 16 units
       across the tank, half of them facing each way. Extracted, the bank
       spans 524 to 745 fF a side at tt, and 1500 MHz lies near code 15.
   * - osc_tail_dac
     - The unit is 1 x 2 um, whose 2 um2 set the iref diode's matching,
       because a larger unit slowed nbias (design failure 12). Dummies
       stand only at the row ends.
   * - osc_peak_detector
     - R_th is eight rsil segments of 56.37 um in series, drawn as rows
       with a dummy at each end, because one 460 um resistor does not fit
       the block; the segment length makes up for the contacts (design
       failure 28).
   * - osc_comparator
     - The input pair and its dummies are four devices a side of 40/0.5 um
       in halves, placed as a quad, and the tail is split in two, so that
       the drawn halves match the schematic in LVS.
   * - osc_buffer
     - Each rsil load is five segments in series with end dummies.
   * - osc_analog
     - The macro measures 135.7 x 333.0 um (0.045 mm2) against the plan's
       0.02 mm2, which the six blocks alone (0.020 mm2) fill. The bank
       lies on the tank's axis below the core rather than beside it, so
       that its two TopMetal1 planes carry the tank lines to the detector
       symmetrically; the DAC sits beside the core with 6 um of tail line,
       and the comparator below the detector.
   * - osc_analog
     - Leaving power-down, nbias is recharged by a source follower from
       vddh that a sense device of four iref units turns off about 100 mV
       below the working level, rather than by a one-shot pulse, so that
       no timing element is needed and the charge stops by the bias
       itself.
   * - osc_prescaler, osc_fine_bank
     - Both are schematics in osc_top on the macro's tank pins, not drawn
       into osc_analog yet, so the macro's drawn layout keeps its LVS
       match; every tank bench adds them through benches/tank_trim.inc at
       fine code 32 with the prescaler off.
   * - osc_sar
     - The bank and fine searches end with one window at the neighbour
       that the trials did not count and keep the nearer code, so the
       bank search takes six windows, not five.
   * - trip bench
     - The trip bench still simulates the DAC, detector and comparator
       blocks on an ideal tank, because the macro would add about 20
       core-minutes to CI (macro_trip in signoff/pending).

9. Cases found after the reviews
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Failing case
     - Fix
     - Covered by
   * - At ss_cold_bcs the 2 um iref switch passed 72 % of iref; calibrated
       133 mV.
     - 8 um switch, two fingers: 99.6 %, 186.3 mV (design failure 53).
     - Crossings row amplitude_cold_fast_passives.
