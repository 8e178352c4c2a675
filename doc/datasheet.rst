1.5 GHz micropower LC oscillator, datasheet
===========================================

1. Description
--------------

The oscillator is a cross-coupled NMOS pair on two 10 nH inductors, biased
near weak inversion from a 5-bit tail DAC. A 5-bit switched-MIM bank sets
the frequency. After each reset, a successive-approximation search sets the
lowest tail code at which the peak detector and comparator see the amplitude
target, then switches them off and stops its own clock. A common-source
buffer drives the mixer's 50 fF inputs. The core, tail DAC and bank are
drawn, and their figures come from the extracted layouts; the detector,
comparator, buffer and logic boundary are schematics with estimated wire
loads. Each table names the run that made it.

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
bank4 to bank0          input      capacitor-bank code
lo_p, lo_n              output     buffered LO into 50 fF each
tail4 to tail0          output     calibrated tail code (read-back)
cal_done                output     calibration done
======================  =========  ====================================================

3. Operation
------------

The search runs while en is high. It waits two reference cycles for the en
synchroniser, raises det_en, and tests bits 4 to 0 in three cycles each:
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
extracted core, DAC and bank (transistors), from the ``.ci/run`` on a
clean clone of revision 3ca40f9 with HOME empty. The amplitude, LO and
power are read 220 to 320 ns after the wake-up, when the wake-up's
overshoot of about 18 % has decayed.

=============================  ==============  ========  ========  ========
Figure                         Limit           tt        ss_cold   ff_hot
=============================  ==============  ========  ========  ========
Bank code (model)                              16        10        23
Frequency, model (MHz)                         1500.2    1501.6    1498.8
Frequency (MHz)                1491 to 1509    1499.1    1501.2    1498.8
Differential amplitude (mV)    160 to 240      193.7     189.6     208.4
Start-up from 1 mV (ns)        at most 200     17.7      18.3      16.4
Settle (reference cycles)      at most 40      18        18        18
Tail code                                      8         4         14
Power after calibration (uW)   at most 500     306.5     (239.4)   (396.6)
LO differential peak (mV)      at least 150    191.6     187.0     200.1
=============================  ==============  ========  ========  ========

Power in parentheses lies outside its row, which holds at tt. The
transient's 20 ps step reads an ideal 1.5 GHz LC 4.4 MHz low
(benches/lc_step.sp). The model's fit run uses the same step, so the
model predicts what ``whole`` reads, and the true frequencies lie about
0.3 % above the table's.

5. Model
--------

The model bench (``model``) simulates the blocks at the corner it is
given: the bank one bit at a time, the inductor, the tail DAC into the
pair at every code (current and the pair's differential conductance), the
idle tank's loss from 1.2 to 1.9 GHz, and the loaded tank (det_en low, the
buffer into 50 fF) from a kick. Its equations, per tank side, are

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
code. The table gives the bench's figures at each corner, from single
``signoff sim`` runs of the working tree that became revision 3ca40f9; its
CI run gave the same bank codes, frequencies and phase noise, and
amplitude errors of 1.07, 1.83 and 0.67 %.

=================================  ========  ========  ========
Figure                             tt        ss_cold   ff_hot
=================================  ========  ========  ========
Bank code                          16        10        23
Predicted frequency (MHz)          1500.2    1501.6    1498.8
Error over half a bank step        0.09      0.53      0.50
Fit tail code                      9         5         13
Scale k                            1.317     1.350     1.287
R_p a side (Ohm)                   921.2     1096.9    773.3
Loaded Q                           9.78      11.63     8.22
Calibrated code, model             8         5         13
Amplitude error, worst (%)         1.06      1.73      0.66
Noise factor F                     2.14      2.39      2.04
Phase noise at 1 MHz, estimate     -110.0    -111.5    -108.7
=================================  ========  ========  ========

The phase noise is an estimate in every table and plot: ngspice has no
periodic noise analysis, and F comes from .noise of the tank with the pair
biased at its DC point, which misses the noise folded by the pair's
switching. It meets the -102 dBc/Hz row and the -107 dBc/Hz stretch at
every corner. A run of the bench ``sweep`` (``make sweep``) checked the
model's frequency against tank runs at nine bank codes per corner, within
1.3 MHz near the picked codes and 3.4 MHz at code 0. At ff_hot, code 5
lies just above start-up (41 mV on transistors, 34 mV in the model); it
is outside the codes judged there.

6. Mismatch
-----------

The calibrated amplitude's spread is judged twice at tt, from the same CI
run. The trip bench (tail DAC for nbias, detector and comparator on a
driven tank) gives a trip sigma of 8.36 mV over 30 fixed-seed samples, and
a mean plus and minus 3 sigma of 161.5 to 211.6 mV (the same in the CI
run of revision 3ca40f9). Six samples of ``whole`` there give 193.0 to
211.0 mV with a sample sigma of 8.29 mV; they settle on codes 8 and 9,
one step of about 8.8 % apart. Both exceed their
aims (6.8 mV of trip, 7 mV of amplitude) and stay open. A fit of the trip's
samples gives 6.3 mV of its sigma from the comparator's offset, 3.1 mV
from the threshold and 4.6 mV from the followers, replica and sinks, each
an offset divided by the detector's gain of 0.27.

7. Crossings
------------

Every bench ran once at eight crossings of the specification's ranges, on
the extracted core, DAC and bank (doc/crossings.rst, run of ``make
crossings`` at revision 896c5a9), with ``whole`` at the bank code that the
model picked in the same run. The frequency lay from 1497.4 to 1501.3 MHz
at the model's codes 9 to 25, inside the row's 1491 to 1509 MHz at every
crossing; the model's frequency differed from the transistors' by 0.1 to
1.9 MHz (at most 0.13 %, ss_cold_bcs and ff_hot_wcs), and its amplitude
error at codes it did not fit was 0.64 to 1.95 %. The calibrated amplitude
lay from 190.8 to 210.8 mV, the start-up from 16.4 to 19.1 ns, the power
from 260 to 394 uW, and the phase-noise estimate from -108.5 to
-112.0 dBc/Hz. The frequency moves with the tail current: the tuning
bench, at tail code 14, picks a bank code three lower than the model at
85 C with wcs passives, where the search ends at codes 22 and 23. At
-20 C with fast rsil and cap_cmim the base current alone gives 192 to
205 mV, above the trip, so the search ends at code 0 there, with the
amplitude still inside 175 to 225 mV. The amplitude step at the code that
the search settles on was at most 11.7 % (from code 0 to 1, cold with fast
passives). With vdd at 0.88 V and vddh at 1.08 V the threshold source has
0.13 V across it, and the loop's trip falls to about 172 mV, which gives a
calibrated 192.4 mV.

8. Block figures
----------------

The block benches gave the figures below in the same CI run. The
detector's trip is given at the corner's own temperature, and the trip
bench's at its drive into a loaded tank. The amplitude step is read by
bench ``step`` below the code that a search against 187.5 mV settles on.

=================================  ========  ========  ========
Figure                             tt        ss_cold   ff_hot
=================================  ========  ========  ========
Inductor Q at 1.5 GHz              10.01
Start-up margin at 185 uA          1.89      2.51      1.43
DAC current, code 31 (uA)          328.6     310.8     344.2
Largest DAC step (%)               8.46      8.44      8.47
Bank, code 31 (fF a side)          785.5     853.2     717.8
Largest bank step (fF)             8.21      9.19      7.24
Buffer gain at 1.5 GHz             0.985     0.975     0.983
Buffer current rise (%)            0.77      2.31      0.52
Detector trip, sine bench (mV)     180.6     175.0     183.6
Loop trip, trip bench (mV)         188.7     181.3     188.2
Unloading when det_en falls (%)    1.90      1.96      2.01
Amplitude step, bench step (%)     8.82      8.97      8.64
Detector tank load (fF)            82.3      82.8      83.1
Comparator delay at 1 mV (ps)      1036      3621      749
=================================  ========  ========  ========

The detector's trip moves from 179.6 to 180.7 mV over -20 to 85 C at tt.
The loop's trip is low at ss_cold because the threshold current falls with
the drain voltage of its PMOS source at vddh of 1.08 V.

9. Layout
---------

The drawn blocks are shown below, made by doc/plot_layout.py from the GDS
that ``make layout`` writes. The core is an ABB-AAB row of 10 um fingers
with end dummies, the DAC an array of 132 units of 1 x 2 um, common-centroid
by bit with the iref diode at its centre, and the bank a column of unit
MIMs of 2.68 um mirrored about the tank's axis with each bit's switch beside it.

==============  ==============  ==========  ==================
Block           Size (um)       MOS         Wiring (fF)
==============  ==============  ==========  ==================
osc_core        22.9 x 18.3     20          90.8
osc_tail_dac    64.1 x 65.3     163         530.3
osc_cap_bank    18.4 x 133.2    25          241.6
==============  ==============  ==========  ==================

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

The plots are made by doc/plots.py from the tt run of ``whole`` (waveform
file) and the ``model`` and ``sweep`` runs at the three corners described
above, all single ``signoff sim`` runs of the working tree that became
this landing, on the extracted blocks.
