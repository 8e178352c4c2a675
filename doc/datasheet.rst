1.5 GHz micropower LC oscillator, datasheet
===========================================

1. Description
--------------

The oscillator is a cross-coupled NMOS pair on two 10 nH inductors, biased
near weak inversion from a 5-bit tail DAC. A 5-bit switched-MIM bank sets
the frequency. After each reset, a successive-approximation search sets the
lowest tail code at which the peak detector and comparator see the amplitude
target, then switches them off and stops its own clock. A common-source
buffer drives the mixer's 50 fF inputs. The six analog blocks, the
power-down devices and the kit cells at the logic's edge form one drawn
analog macro, osc_analog (section 12), simulated from its extracted layout.
The search logic and its boundary of kit cells are placed by the chip
beside the macro; in simulation they are a schematic of kit cells around
the co-simulated logic, with estimated wire loads. With fll_en high the
logic also sets the bank code by counting the LO against clk_ref and trims
the frequency with a 6-bit fine bank (section 14). Each table names the run
that made it.

2. Pins
-------

The pins of osc_top are listed below. Digital pins are at vddh levels.

======================  =========  ====================================================
Pin                     Direction  Description
======================  =========  ====================================================
vdd                     supply     core supply, 0.72 to 0.88 V, inductor centre tap
vddh                    supply     detector, comparator, buffer and logic, 1.08 to 1.32 V
vss                     ground     ground and substrate tie of both domains
iref                    input      10 uA bias current of the bandgap-over-rsil kind
clk_ref                 input      20 MHz reference clock
rst_n                   input      asynchronous reset, its release starts calibration
en                      input      oscillator enable, keeps the stored tail code
pd                      input      power-down: iref off, nbias at vss, codes kept
bank4 to bank0          input      bank code, the preset of the first search with fll_en
lo_p, lo_n              output     buffered LO into 50 fF each
tail4 to tail0          output     calibrated tail code (read-back)
cal_done                output     calibration done
fll_en                  input      frequency calibration against clk_ref (section 14)
track                   input      fine code kept on target after the calibration
target11 to target0     input      LO cycles in 32 reference periods (2400 for 1500 MHz)
locked                  output     frequency within two counts of the target
bank_out4 to bank_out0  output     bank code in use (read-back)
fine_out5 to fine_out0  output     fine code in use (read-back)
======================  =========  ====================================================

fll_en, track, target and the bank pins are static: they are set before
rst_n rises and held while the IP runs.

In the active and standby states the iref pin sits at the DAC's iref
diode plus a few tens of mV across the power-down switch: 0.408, 0.484
and 0.348 V at tt, ss_cold and ff_hot, and 0.574 V at the crossing
ss_cold_bcs (``whole``, signoff sim of revision 14dd229). A bias source
must hold its current into the pin up to 0.574 V, which leaves it 0.5 V
below vddh at 1.08 V. In power-down the pin carries no current and rises
to the source's own compliance.

3. Operation
------------

The search runs while en is high and pd low. After a reset or a
power-down it waits four reference edges for the bias (section 13), and
after en rises two for the en synchroniser. It then raises det_en and tests
bits 4 to 0 in three cycles each:
the comparator decides on the second edge after the code is set, 100 ns
later, and the logic reads that decision on the edge after. A
trial keeps its bit when the comparator sees the amplitude below target, and
the final code is the largest code below target plus one. When every trial
sees the target, code 0 is tested last. If en falls before cal_done, the
search is abandoned with code 0 and restarts when en rises. Any low pulse on
en abandons the search, because both synchroniser flops clear
asynchronously. After the search, en only opens and closes the tail
switches, and each rising en restarts the oscillator at the stored code.

The bank code is set on the bank pins. The Python model (osc/model.py)
picks it at each corner from the block runs and one tank run, as the code
whose predicted frequency is nearest 1500 MHz (section 5).

iref follows 1/R_rsil and the tank's loss follows the inductor's metal, so
a code calibrated at one temperature gives more amplitude when the die
cools and less when it warms. In ``make drift`` at tt (bank 16), the code
calibrated at 27 C (code 8, 194.6 mV) restarted from 1 mV at 17 C with
217.5 mV (model 216.7 mV, start-up margin 1.71) in 21.0 ns, and at 37 C
with 172.3 mV (model 174.2 mV, margin 1.46) in 27.7 ns. rst_n must be
pulsed to calibrate again whenever the die temperature has moved by more
than 10 C since the last calibration. The rule rests on this one run at
tt, and the mismatch of section 6 comes on top of it.

4. Characteristics
------------------

The table gives the figures of the bench ``whole`` at each corner, at the
bank code that the model's frequency part picks in the same run, on the
extracted analog macro (transistors), from ``signoff sim`` runs of
revision 14dd229 (the clean-clone ``.ci/run`` of revision 58b1e42 gave the
same figures), with fll_en low (fine code 32, prescaler off) and the
DAC and buffer simulated with their DC fingers joined (section 11). iref
comes from the bench bias block (benches/bias_block.inc), which delivers
10.52, 10.68 and 10.43 uA at tt, ss_cold and ff_hot. The amplitude and LO
scale with the current delivered. The amplitude, LO and power are read
220 to 320 ns after the wake-up, when the wake-up's overshoot of about
18 % has decayed.

=============================  ==============  ========  ========  ========
Figure                         Limit           tt        ss_cold   ff_hot
=============================  ==============  ========  ========  ========
Bank code (model)                              12        7         18
Frequency, model (MHz)                         1499.4    1499.9    1500.9
Frequency (MHz)                1491 to 1509    1501.3    1501.7    1501.7
Frequency at 5 ps (MHz)                        1501.1    1501.5    1501.5
Frequency at 20 ps (MHz)                       1496.8    1497.2    1497.3
Differential amplitude (mV)    160 to 240      207.4     202.0     209.2
Start-up from 1 mV (ns)        at most 200     17.7      18.4      16.4
Settle (reference cycles)      at most 40      17        17        20
Tail code                                      9         5         14
Power after calibration (uW)   at most 500     316.0     (245.1)   (403.0)
LO differential peak (mV)      at least 150    203.2     194.9     205.5
iref delivered (uA)                            10.52     10.68     10.43
Bias block's own current (uA)                  10.38     10.66     10.22
iref pin (V)                                   0.408     0.484     0.348
=============================  ==============  ========  ========  ========

The settle count includes the four reference edges that the logic waits
for the bias after the reset; at tail codes 9 and 5 the search ends three
cycles sooner, because its last trial is kept. The power includes iref
(from vddh) and the 1 uA of the wake-up charge's load, and not the bias
block's own branch.

At the crossing ss_cold_bcs (ss transistors, -20 C, 0.72 and 1.08 V,
fast passives) the same bench gives bank code 21, 1497.2 MHz, 186.3 mV
at tail code 0 and an LO of 200.7 mV, with 14.05 of the bias block's
14.11 uA delivered (row amplitude_cold_fast_passives of the crossings).

Power in parentheses lies outside its row, which holds at tt. The
frequency is read on the settled tank at the calibrated tail code and the
model's bank code, kicked to the amplitude that ``whole`` reached, over
16 ns at a step of 2.5 ps. Halving the step from 5 ps moved it by 0.21 MHz
at every corner (row frequency_halving, at most 0.3 MHz), and the 20 ps
step of the whole run reads 4.4 to 4.5 MHz lower. The model fits its tank
run at 5 ps.

5. Model
--------

The model bench (``model``) simulates the blocks and the macro at the
corner it is given: the bank one bit at a time, the inductor, the tail
DAC into the pair at every code (current and the pair's differential
conductance), and on the extracted macro the idle tank's loss from 1.2 to
1.9 GHz (en low) and the loaded tank (det_en low, the buffer into 50 fF)
from a kick. Its equations, per tank side, are

- f(b) = 1 / (2 pi sqrt(L C(b))), C(b) = C_fixed + C_bank0 + sum of b_k C_k,
  with L from the inductor at 10 MHz and C_fixed fitted on one tank run at
  bank 16 and the tail code that the model predicts;
- A(t) = (4/pi) eta I(t) R_p, eta = k (pi/4) G1(A / 2 k V_s), G1 the
  fundamental of the pair's tanh, V_s = I / (4 |g|) from the pair's
  conductance g, and k fitted on the same run;
- L(1 MHz) = 10 log10((2 F k T / P_s) (f0 / (2 Q df))^2), with F the
  biased tank's input noise from .noise over 4kT/R_p of its loss,
  P_s = A^2 / (2 R_diff) and Q = R_diff / (2 pi f0 2L).

The calibrated code is the lowest whose amplitude reaches 187.5 mV x 1.03,
the loop's trip raised by the unloading when det_en falls. The amplitude
is judged against the transistors 2 and 4 codes either side of the fit
code. The table gives the bench's figures at each corner, from the
``.ci/run`` of revision 75ce59f, on the extracted macro.

=================================  ========  ========  ========
Figure                             tt        ss_cold   ff_hot
=================================  ========  ========  ========
Bank code                          17        11        24
Predicted frequency (MHz)          1499.6    1500.1    1500.9
Error over half a bank step        0.14      0.04      0.39
Fit tail code                      8         5         13
Scale k                            1.255     1.161     1.240
R_p a side (Ohm)                   945.8     1131.2    791.4
Loaded Q                           10.04     12.00     8.40
Calibrated code, model             8         6         13
Amplitude error, worst (%)         2.89      6.09      2.00
Noise factor F                     2.20      2.44      2.09
Phase noise at 1 MHz, estimate     -109.9    -111.2    -108.7
=================================  ========  ========  ========

The model picks its bank code for the frequency read at 5 ps, and against
the 2.5 ps reading of ``whole`` at the same code it is equal at tt,
1.1 MHz low at ss_cold and equal at ff_hot. On the six extracted blocks
with the 20 fF estimate of the tank lines it picked 16, 10 and 23 (CI run
of revision 6e0861d); the macro's own tank wiring of about 11 fF a side
raises the tank's frequency, and the picks move up by one code. At
ss_cold the model's calibrated code is one above the search's, and its
worst amplitude error of 6.09 % is at code 1, near start-up. Fitted at the
old 20 ps step on the schematic detector and buffer it picked 16, 10 and
23 (CI run of revision 3ca40f9).

The phase noise is an estimate in every table and plot: ngspice has no
periodic noise analysis, and F comes from .noise of the tank with the pair
biased at its DC point, which misses the noise folded by the pair's
switching. It meets the -102 dBc/Hz row and the -107 dBc/Hz stretch at
every corner. A run of the bench ``sweep`` (``make sweep``, working tree of
revision 3ca40f9, fitted at 20 ps, not run again) checked the model's
frequency against tank runs at nine bank codes per corner, within
1.3 MHz near the picked codes and 3.4 MHz at code 0. At ff_hot, code 5
lies just above start-up (41 mV on transistors, 34 mV in the model); it
is outside the codes judged there.

6. Mismatch
-----------

The calibrated amplitude's spread is judged by the trip bench (tail DAC
for nbias, detector and comparator, all extracted, on a driven tank) at 30
fixed-seed samples at each corner, and by six samples of ``whole`` at tt.
The table gives the figures of the ``.ci/run`` of revision 75ce59f, with
the detector finger by finger and the DAC's units joined (section 11); the
trip bench still runs on the blocks, not the macro. The 3-sigma range is
the mean plus and minus three sample sigmas.

===============================  ==============  ========  ========  ========
Figure                           Limit           tt        ss_cold   ff_hot
===============================  ==============  ========  ========  ========
Trip, nominal (mV)               185 to 190      186.5     180.9     192.1
Trip, mean of 30 samples (mV)                    187.0     180.4     192.9
Trip sigma (mV)                  at most 6.8     4.96      4.32      6.04
Trip, 3-sigma range (mV)         155.3 to 213.8  172.1     167.4     174.7
                                                 to 201.9  to 193.4  to 211.0
===============================  ==============  ========  ========  ========

The sigma row is held at tt and ss_cold, and the 3-sigma row at every
corner, because the plan put the detector's own share at ff_hot near
6.8 mV; the fit below gives 4.6 mV there. A fit of the samples on
the comparator's offset at the trip and on the threshold gives, at tt,
2.2 mV of the trip's sigma from the comparator (offset sigma 0.85 mV at a
detector gain of 0.39), 3.6 mV from the threshold and 2.9 mV from the
followers, replica and sinks; at ss_cold 1.2, 3.7 and 2.7 mV, and at
ff_hot 3.7, 3.4 and 3.1 mV. Before the
comparator's pair and latch PMOS were enlarged the same fit at ff_hot gave
8.5, 3.0 and 5.2 mV of a 10.24 mV sigma. The kit draws its absolute length
and width mismatch once for each device, and the extracted netlists hold
one device a finger, so multi-finger devices average that term. The
comparator's offset sigma at 0.7 V common mode read 0.74 mV on its
extracted layout and 1.30 mV on its schematic (30 samples at tt) with the
offset bench's earlier source of 10 kOhm and 200 fF; driven as the
comparator bench drives it, through 5.5 kOhm and the detector's hold
capacitor, the schematic reads 1.47 mV (signoff sim on revision fb66c60's
bench with this comparator), and the extracted figures above are the
lower of the two views. With each group
of parallel fingers joined into one instance, so that the kit draws the
group once, 30 trip samples at tt read a sigma of 7.8 mV against 4.91 mV
(the trip decks of the CI run of revision 9ba9dbc, run again on joined
netlists, design failure 35).
Six samples of
``whole`` at tt on the extracted macro give 187.4 to 214.6 mV with a
sample sigma of 10.2 mV, over the 7 mV aim of the plan; four settle on
code 8 and two on code 9, the two highest amplitudes. On the six blocks
they gave 192.4 to 211.4 mV with a sigma of 7.88 mV (CI run of revision
6e0861d), and every block finger by finger 191.5 to 209.0 mV with a sigma
of 6.66 mV (revision 1f50093); each netlist draws other dies, and a
six-sample sigma has a standard error near 30 %.

7. Crossings
------------

Every bench ran once at eight crossings of the specification's ranges, on
the six extracted blocks with the model fitted at 5 ps (doc/crossings.rst:
``make crossings`` on revision 97bf41d with the detector bench of revision
3bdec7c, and the comparator bench of 3bdec7c run again at each crossing by
signoff sim), with ``whole`` at the bank code that the model picked in the
same run. The frequency lay from 1498.1 to 1500.9 MHz at the model's codes
9 to 25, inside the row's 1491 to 1509 MHz at every crossing; the model's
frequency differed from the transistors' by 0.1 to 2.5 MHz (at most
0.17 %, ff_hot_wcs), and its amplitude error at codes it did not fit was
0.86 to 1.77 %. The calibrated amplitude lay from 189.2 to 207.6 mV, the
start-up from 16.4 to 19.8 ns, the power from 260 to 394 uW, the LO from
160.5 mV (85 C, wcs passives, 0.72/1.08 V) to 237.5 mV, and the
phase-noise estimate from -108.5 to -111.9 dBc/Hz. The frequency moves
with the tail current: the tuning bench, at tail code 14, picks a bank
code four lower than the model at 85 C with wcs passives, where
the search ends at codes 22 and 23. At -20 C with fast rsil and cap_cmim
the base current alone gives 190 to 204 mV, above the trip, so the search
ends at code 0 there, with the amplitude still inside 175 to 225 mV. The
amplitude step at the code that the search settles on was at most 11.7 %
(from code 0 to 1, cold with fast passives). With vdd at 0.88 V and vddh
at 1.08 V the threshold source has 0.13 V across it, and the loop's trip
falls to 174.7 mV, which gives a calibrated 191.1 mV. The comparator
bench fails at ss_cold_bcs as at ss_cold (no decision at 0.7 V common
mode, design failure 37); at the other crossings it decides both signs,
within 8.1 ns at 0.1 mV.

The crossings configuration of CI runs the range and step benches at the
eight crossings on the extracted macro. In the ``.ci/run`` of revision
75ce59f, code 0 alone gave 196.1 and 206.9 mV at tt_cold_bcs and
ff_cold_bcs, above the trip (code0_below_trip, pending), and 114.2 mV at
ss_cold_bcs, below it; the largest amplitude step was 11.69 % at
tt_cold_bcs, within that configuration's 12 % row, and the buffer's gain
at 85 C with wcs passives and 0.72/1.08 V was 0.861.

8. Block figures
----------------

The block benches gave the figures below in the ``.ci/run`` of revision
714f478, every block extracted. The detector's trip is given at the
corner's own temperature, and the trip bench's at its drive into a loaded
tank. The amplitude step is read by bench ``step`` below the code that a
search against 187.5 mV settles on. The buffer's bench takes nbias from
the tail DAC.

=================================  ========  ========  ========
Figure                             tt        ss_cold   ff_hot
=================================  ========  ========  ========
Inductor Q at 1.5 GHz              10.01
Start-up margin at 185 uA          1.89      2.51      1.43
DAC current, code 31 (uA)          328.6     310.8     344.2
Largest DAC step (%)               8.46      8.44      8.47
Bank, code 31 (fF a side)          785.5     853.2     717.8
Largest bank step (fF)             8.21      9.19      7.24
Buffer gain at 1.5 GHz             1.034     1.039     1.023
Buffer current rise (%)            0.74      2.57      0.49
Detector trip, sine bench (mV)     180.6     174.6     184.3
Loop trip, trip bench (mV)         186.5     180.9     192.1
Unloading when det_en falls (%)    2.09      2.08      2.05
Amplitude step, bench step (%)     8.89      8.99      7.77
Detector tank load (fF)            84.9      85.5      85.7
Comparator delay at 0.1 mV (ns)    3.2       none      2.3
=================================  ========  ========  ========

The detector's trip moves from 179.5 to 180.8 mV over -20 to 85 C at tt.
The loop's trip is low at ss_cold because the threshold current falls with
the drain voltage of its PMOS source at vddh of 1.08 V, and high at ff_hot
because the larger comparator's offset at the trip is about -3 mV. The
comparator does not fire (no delay) at ss_cold at 0.7 V common mode, where
its PMOS pair has about 0.35 V of gate drive; there it decides 1 mV right
up to 0.65 V (at most 9.4 ns at 0.1 mV), and the loop's det sits near 0.44
V (design failure 37). The buffer's gain at 85 C with slow passives and
0.72/1.08 V, its weakest crossing, is 0.862 (row buffer_gain_hot_slow).

9. Layout
---------

The drawn blocks are shown below, made by doc/plot_layout.py from the GDS
that ``make layout`` writes. The core is an ABB-AAB row of 10 um fingers
with end dummies, the DAC an array of 132 units of 1 x 2 um, common-centroid
by bit with the iref diode at its centre, and the bank a column of unit
MIMs of 2.68 um mirrored about the tank's axis with each bit's switch beside
it. The detector's followers and replica share one common-centroid strip
(P N R R N P N P R R P N) with end dummies, its nbias copies one
interdigitated strip, and R_th eight rsil rows with a dummy at each end.
The comparator's input pair is a quad of two halves a side, placed
diagonally, with the kickback dummies beside it and the two halves of the
latch mirrored about the axis. The buffer's halves are mirrored about the
tank's axis, with rsil loads in five segments and end dummies. Each block
passes the kit's DRC and LVS in its own configuration. Size and wiring
capacitance are from those runs in the ``.ci/run`` of revision 714f478;
MOS counts the devices of the extracted netlist, a finger each.

=================  ==============  ==========  ==================
Block              Size (um)       MOS         Wiring (fF)
=================  ==============  ==========  ==================
osc_core           22.9 x 18.3     20          90.8
osc_tail_dac       64.1 x 65.3     163         530.3
osc_cap_bank       18.4 x 133.2    25          241.6
osc_peak_detector  73.2 x 99.0     99          447.4
osc_comparator     93.6 x 31.6     111         513.2
osc_buffer         69.1 x 40.0     64          174.7
osc_analog         135.7 x 333.0   569         2588.5
=================  ==============  ==========  ==================

The macro's row is from ``signoff run signoff/osc_analog.toml`` on
revision 14dd229; its wiring holds the blocks' own 1998 fF and about
590 fF of straps, rails and kit-cell wiring, and its layout is described
in section 12.

.. image:: plots/layout.png

10. Plots
---------

The calibration at tt is shown below: the tank's differential peak and the
tail code against time, through the search, the disable and the wake-up.

.. image:: plots/whole_tt.png

The wake-up at the calibrated code, from the 1 mV imbalance, is shown below.

.. image:: plots/startup_tt.png

The model against the transistors is shown below: frequency against bank
code at the fit's tail code, and amplitude against tail code at the picked
bank code, with the calibration target dashed.

.. image:: plots/freq_bank.png

.. image:: plots/amp_tail.png

The phase-noise estimate against offset is shown below. It is the Leeson
figure at 1 MHz carried at -20 dB a decade, so it holds only where the
tank's 1/f^2 region does; the -102 dBc/Hz row is dashed.

.. image:: plots/phase_noise.png

The plots other than the layout are made by doc/plots.py from the tt run
of ``whole`` (waveform file) and the ``model`` and ``sweep`` runs at the
three corners, single ``signoff sim`` runs of the working tree that became
revision 3ca40f9, with the detector, comparator and buffer still
schematics and the model fitted at the 20 ps step. They were not made
again for the drawn blocks.

11. Simulation views
--------------------

Magic extracts every finger of a drawn block as a device. The main
configuration and the crossings simulate the tail DAC and the buffer with
the fingers of their DC devices joined into one instance each (w summed,
ng the finger count, junction areas and perimeters summed, every
capacitor kept), written by ip/join_fingers.py from signoff's extraction
(``make joined``) and matched against the schematic by signoff. A device
with a gate, drain or source on the tank, the tail or the LO stays finger
by finger, because the kit's PSP gives an ng instance about 4.5 % less gate
capacitance than its fingers apart, and so does the DAC's iref diode,
whose mismatch moves the detector's threshold. The detector, core, bank
and comparator are simulated finger by finger, and each block's own
configuration simulates Magic's netlist. ``make bench-fingers BENCH=name``
runs a bench with every block finger by finger.

The device counts are listed below.

=================  ================  ==========
Netlist            Finger by finger  Simulated
=================  ================  ==========
osc_tail_dac       163               24
osc_buffer         64                8
osc_analog         569               391
=================  ================  ==========

``whole``, the model, tuning, step, range, wake and macro_tank simulate
the macro, whose flat netlist holds the kit cells' devices and the DAC
and buffer joined as in their own views (ip/join_fingers.py with --only on
the DAC's and buffer's inner nets). The
table below compares the two views, from ``signoff sim`` runs. The trip
was run with ``-D view=fingers`` on the working tree that became revision
5ffa8f1, whose trials read comp as the clock falls, and in the simulated
view at revision 4debeaa, whose trials read it once the StrongARM has
resolved; the simulated view gave the same trips with both reads.
``whole`` was run at tt on revision 850ee1c and on the working tree that
became revision 6e0861d.

===============================  ================  ==========
Figure                           Finger by finger  Simulated
===============================  ================  ==========
Trip at tt (mV)                  186.501           186.501
Trip at ss_cold (mV)             180.87            180.870
Trip at ff_hot (mV)              192.08            192.079
Unloading at tt (%)              2.0936            2.0936
``whole`` amplitude (mV)         192.35            192.25
``whole`` frequency (MHz)        1500.324          1500.35
``whole`` LO (mV)                194.31            194.25
``whole`` power (uW)             306.50            306.49
``whole`` start-up (ns)          17.73             17.73
Codes, bank and tail             16, 8             16, 8
Trip sigma at tt, 30 samples     4.91              4.96
===============================  ================  ==========

The two views draw other dies in their mismatch samples. With the
detector's DC devices joined too, 30 trip samples read 6.58, 5.68 and
8.25 mV at tt, ss_cold and ff_hot, and the 3-sigma end at ff_hot 214.4 mV,
over its row (design failure 44), so the detector stays finger by finger.
The sigmas of the simulated view differ from the finger view's by less
than a quarter, so no 60-sample runs were made.

12. Analog macro
----------------

osc_analog holds the six drawn blocks, the six power-down devices and the
14 kit cells at the logic's edge, placed by layout/osc_analog.py from the
blocks' GDS. It measures 135.73 x 333.00 um (45,198 um2), over the plan's
0.02 mm2, because the six blocks alone cover 20,016 um2 and the 133 um
bank on the tank's axis sets the height. The core sits on the axis with
the bank below it, whose two TopMetal1 planes carry the tank lines down to
the detector. The detector and the comparator below it take the tank
lines symmetrically, so det and ref drop straight onto the comparator's
input gates. The buffer sits at the top edge beside the lo pins, the DAC
beside the core with 6 um of tail line, and the power-down devices below
the DAC at its iref and nbias ports. The supplies run as Metal5 rails the
full height of the left edge, and the kit cells sit in one row at the
bottom edge, where the logic's pins are. The same script writes the LEF
abstract (build/lef/osc_analog.lef), CLASS BLOCK, with every pin on its
own metal and every other metal as obstruction.

The pins are listed below, with their centres in um from the macro's lower
left corner.

==============  =========  ==================  ====================================
Pin             Metal      Centre (um)         Use
==============  =========  ==================  ====================================
ind_p, ind_n    TopMetal2  52.70 and 125.70,   tank lines to the two inductors,
                           332.00              2 x 2 um
lo_p, lo_n      Metal2     92.54 and 85.86,    LO into the mixer's 50 fF
                           332.70
vss             Metal5     1.20, full height   ground and substrate
vddh            Metal5     4.60, full height   1.08 to 1.32 V
vdd             Metal5     8.00, full height   0.72 to 0.88 V, bank and R_th
iref            Metal3     0.30, 207.00        10 uA bias current in
bank4 to bank0  Metal2     6.60 to 14.28,      bank code
                           bottom edge
code4 to code0  Metal2     16.16 to 25.76,     tail code from the logic
                           bottom edge
en              Metal2     28.20, bottom edge  enable, gates the tail switches
pd              Metal2     32.03, bottom edge  power-down
det_en          Metal2     34.44, bottom edge  detector and comparator clock enable
clk_ref         Metal2     37.85, bottom edge  comparator clock before its gate
comp            Metal3     41.50, bottom edge  comparator decision to the logic
==============  =========  ==================  ====================================

signoff/osc_analog.toml checks the macro: zero DRC errors in the kit's
deck, an LVS match of the flattened layout against ip/osc_analog.spice,
capacitance extraction, and signoff's LEF check; a planted swap of the lo
pins (tests/cases/faults/lo_pins_swapped.patch) fails its LVS. The
macro's wiring adds about 10.9 and 10.7 fF to ind_p and ind_n beyond the
blocks' own 121.1 fF a side, within the 20 fF estimate it replaces, and
nothing to lo_p and lo_n, which keep the buffer's own 1.56 fF a side
(within 3 fF, because the LO has 6 % margin at 85 C with slow passives).
Its own rows read the tank's small-signal capacitance a side at 1.5 GHz,
tail code 8 and det_en high, against the bank's reach with the 10 nH
inductor and the 50 fF at its tank end: at most 1062 fF at bank code 0
(1509 MHz) and at least 1089 fF at code 31 (1491 MHz).

.. image:: plots/osc_analog_layout.png

The plot is made by doc/plot_layout.py from the GDS that
``make layout`` writes.

13. Standby and power-down
--------------------------

The IP has three states, set by en and pd.

============  ====  ====  ==========================================================
State         en    pd    Behaviour
============  ====  ====  ==========================================================
Active        1     0     oscillates at the stored code, or calibrates after a reset
Standby       0     0     tail off, iref flows and nbias stays settled
Power-down    x     1     iref path open, nbias and the follower's gate held at vss
============  ====  ====  ==========================================================

In standby each rising en restarts the oscillator at the stored code
within the start-up row's 200 ns. In power-down an NMOS switch opens the
iref pin, so the bias block's output rises to its compliance and carries
no current, and a second NMOS holds nbias at vss, so that every copy of
iref is off. The tail, bank codes and cal_done are kept. A power-down
during a search abandons it, as en low does, and the search starts again
once pd falls.

nbias carries about 5.5 pF, which iref alone recharges from 0 V in 160 to
240 ns. On leaving power-down a source follower from vddh charges nbias
until a sense device of four iref units outruns its 1 uA load, about
100 mV below the working level, and iref brings the rest. The logic waits
four reference edges after a reset or the fall of pd before its first
trial, so the first decision comes at least 300 ns after the bias was
released, while nbias settles within 1 % in 176 to 210 ns.

The pin sequence for a wake-up is: bank pins and stored code unchanged, pd
low, en high (before, with or after pd). For a new calibration, rst_n is
pulsed low; with pd high at the reset, the search waits for pd to fall.

The table gives the power-down current (vdd, vddh and iref together,
bench ``sleep``, clk_ref held low, a transient after a reset in
power-down, so with tail code 0 and en high; with a calibrated code kept
and en high the current is higher), the standby current of the same run
after pd and en fall, and the wake-up from nbias and iref at 0 V (bench
``wake``, the extracted macro at tail codes 8, 5 and 14 and bank codes
17, 11 and 24, the codes that ``whole`` calibrated before the fine bank
and the prescaler joined the tank, from pd falling to 90 % of the settled
amplitude), from ``signoff sim`` runs of revision 14dd229, whose figures
the clean-clone ``.ci/run`` of revision 58b1e42 gave again.

===================================  ===============  ========  ========  ========
Figure                               Limit            tt        ss_cold   ff_hot
===================================  ===============  ========  ========  ========
Power-down current (nA)              500 (tt),        37.4                1440
                                     3000 (ff_hot)
Power-down, clk_ref running (nA)                      960                 3273
Standby current (uA)                                  11.63               12.67
Wake-up from power-down (ns)         at most 500      211.9     188.3     218.5
nbias within 1 % (ns)                                 184.5     175.7     209.9
Amplitude after wake-up (mV)                          184.6     196.1     198.8
===================================  ===============  ========  ========  ========

The wake-up aim of 200 ns is met at ss_cold only; the start-up from
standby is section 4's, 16.4 to 18.4 ns. Standby draws 11.63 uA at tt,
of which about 10.5 uA is iref and about 1 uA the load of the wake-up
charge's sense node, against 37.4 nA in power-down. A search from a reset
in power-down with nbias at 0 V (``whole`` at tt, run again from the
power-down state) ends at code 9, the code of the run with the bias
settled (row cold_bias_code). The limits of the power-down rows are the
project's own: at a 1 % duty cycle the active power of about 316 uW
averages 3.2 uW, and 0.5 uA at 1.2 V adds 0.6 uW to it.

14. Frequency calibration
-------------------------

With fll_en high the IP sets its own bank code by counting the LO against
clk_ref, and then trims the frequency with a 6-bit fine bank. A prescaler
(osc_prescaler) on the tank lines takes the tank to logic levels through
a limiter that is powered only while count_en is high. The window from
the logic is retimed by two flops clocked from the limiter, so that only
whole LO cycles reach three TSPC divide-by-two stages, and the logic
counts the divider's top bit. The logic reads the counter and the
divider's three state bits at the reference edge before each window and
one period after it, while both stand still, and takes the difference,
so the count is exact to one LO cycle and no reset crosses into the LO's
domain. The prescaler sits on the tank rather than on the LO lines,
because the LO lines carry the mixer's load and keep 6 % of amplitude
margin at 85 C with slow passives. The fine bank (osc_fine_bank) has 63
identical varactor units a side, 2^k of them for bit k, each an NMOS of
0.15 x 0.33 um with its gate on a tank node and its source and drain on
a node that a kit inverter from vdd holds at vdd (depleted) or vss
(inverted), so that a higher code adds capacitance.

The two blocks are schematics on the macro's tank pins in osc_top until
they are drawn into the macro.

The search runs after each reset with fll_en high, in the steps below.
A window of W reference periods counts W x f / 20 MHz LO cycles, so one
count is 2.5 MHz at W = 8 and 0.625 MHz at W = 32.

==================================  ======  ==================  ==============
Step                                Window  Reference cycles    Code
==================================  ======  ==================  ==============
Bias wait                                   4
Amplitude search at the preset              at most 19          tail
Limiter power-up                            3
Bank search, bits 4 to 0 and a      8       6 x 9 = 54          bank
neighbour
Amplitude search again                      at most 20          tail
Limiter power-up                            3
Fine search, bits 5 to 0 and a      32      7 x 33 = 231        fine
neighbour
Finish                                      1
==================================  ======  ==================  ==============

The whole calibration takes at most 335 reference cycles (16.75 us), and
328 in every case of the logic bench.
Each search is a successive approximation from its top bit, which keeps
a trial bit when the window's count lies above the target; a last window
at the neighbour that the trials did not count then picks the nearer of
the two codes. The bank search's count is scaled by four to the target's
32 periods. locked rises when the fine search ends within two counts
(1.25 MHz) of the target; a target outside the bank's reach ends with
both codes at their limit and locked low. With track high the logic
keeps counting 32-period windows after the calibration and moves the fine
code by one when a count lies more than one off the target. The tail,
bank and fine codes are kept through standby and power-down, and en low
during a search abandons it as in the amplitude search.

The prescaler and the fine bank were measured in their own benches, and
the count and the pull on the running tank in bench ``count``, each with
``signoff sim`` at revision 63e8b08 and its working tree (the fine bank with its units as
separate instances, which gave the same nominal figures at tt as the
present one instance a bit). The prescaler bench counts 32 windows of 3 ns
at 50 and 150 mV a side and 1.4 and 1.6 GHz; the count bench runs the tank
at bank code 16 and the corner's calibrated tail code, the prescaler, the
counting kit cells and the window counter in co-simulation, at 5 ps, with
a reference of 80 MHz whose edges step by half a divider period between
its two 8-period windows. The model's frequency runs are bench
``model_fll``, at the calibrated codes.

=========================================  ===============  ========  ========  ========
Figure                                     Limit            tt        ss_cold   ff_hot
=========================================  ===============  ========  ========  ========
Prescaler windows counted wrong            0 (own bench)    0         33        0
Count against zero crossings (cycles)      at most 1        1         3944      0
Prescaler pull, count bench (%)            at most 0.05     0.0096    0.0218    0.0025
Prescaler pull, model runs (%)                              0.0335    0.0211    0.0396
Prescaler added capacitance (fF a side)    at most 10       7.2       6.7       7.8
Prescaler current counting (uA)                             126.5     55.4      172.6
Prescaler current off (nA)                                  7.1       0.4       219.8
Fine step, bench (MHz, 100 mV a side)      at most 0.35     0.303     0.281     0.320
Fine step, smallest (MHz)                  at least 0.1     0.302     0.280     0.320
Fine range (MHz)                           at least 16.6    19.06     17.70     20.13
Fine step on the loaded tank (MHz)         at most 0.35     0.327     0.313     0.346
Tail code's pull (MHz a code)                               +0.90     +0.84     +0.93
Bank model against the tank runs (MHz)                      0.26      1.04      0.49
=========================================  ===============  ========  ========  ========

At ss_cold the prescaler's limiter does not switch at 1.5 GHz from the
tank (design failure 49), so the frequency calibration counts at tt and
ff_hot only; the count row is listed as unmet at ss_cold. The fine step
under mismatch reached 0.454 MHz in five samples at tt (design failure
51). The prescaler's own bench ran once at 2.5 ps at tt in an earlier
revision of the limiter with the same figures. The count bench's deck at
tt run again at 2.5 ps stopped at 246.7 ns, where the second window
closes, on a time step too small, so its step halving is not done
(count_halving in signoff/pending); every run at 5 ps completed.

The logic bench runs the whole sequence on a model of the tank: the
model's inductance, fixed capacitance and bank bits at each corner, the
fine step and the tail code's pull from the runs above, and the
prescaler's pull while counting, with the LO and the prescaler's
retiming and divider as stand-ins and the target 2400. The table gives
the codes found and the frequency with the prescaler off, against
1500 MHz, from ``make logic-bench`` with benches/logic_model.svh of the
model runs above. The model runs power the limiter 0.2 ns into each
run, so their pull includes the limiter's settling and reads higher than
the count bench's; the logic bench takes the larger.

============  =========  ====  ====  ====  ==========  =========  ========
Corner        L scale    bank  fine  tail  f (MHz)     error (%)  residual
============  =========  ====  ====  ====  ==========  =========  ========
tt            1.00       12    28    8     1500.719    0.048      0.22
tt            1.04       6     33    8     1500.595    0.040      0.08
tt            0.96       18    30    8     1500.614    0.041      0.10
ss_cold       1.00       7     26    6     1500.764    0.051      0.26
ss_cold       1.04       2     28    6     1500.677    0.045      0.16
ss_cold       0.96       12    36    6     1500.682    0.045      0.29
ff_hot        1.00       18    32    13    1500.866    0.058      0.06
ff_hot        1.04       12    27    13    1500.687    0.046      0.37
ff_hot        0.96       25    32    13    1500.823    0.055      0.05
============  =========  ====  ====  ====  ==========  =========  ========

The residual is the bank search's frequency error over half the step to
the neighbour on the target's side plus one count of 2.5 MHz (row
bank_residual, at most 1); the error is row fll_error (at most 0.2 %).
Every calibration took 328 reference cycles. The bench also checks each
window's count against the LO cycles its stand-in passed, a search
abandoned by en, the codes kept through power-down and en low, the bank
pins with fll_en low, tracking of a 0.1 % drift, and targets of 2800 and
2000, which end at codes 0 and 0 and at 31 and 63 with locked low.

The transistor run from reset through the amplitude and bank searches
(``make calibrate``, about three hours a corner at 5 ps) is not recorded
yet, nor is the fine search on transistors.
