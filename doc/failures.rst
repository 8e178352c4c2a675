Design failures
===============

Each entry records a failure met while designing, its cause and its fix.

1. Peak detector threshold moved with the corner
------------------------------------------------

The first detector took its threshold current I_th from a plain copy of
iref at L = 0.5 um, whose drain sat near 0.7 V while the iref diode sat at
0.3 V. The copy's output conductance made I_th about 30 % high, and the trip
amplitude read 153 mV at ss_cold, 191 mV at tt and 228 mV at ff_hot (block
bench ``detector``). The copy now has a cascode whose gate comes from a
stacked pair of diodes, so its drain sits at the diode's V_DS. The trip then
read 182, 194 and 204 mV, and 175, 185 and 194 mV after the change of
entry 8.

2. Threshold loop with no start-up
----------------------------------

The first cascode bias was fed from the PMOS mirror that the cascode itself
defines. That loop has a stable zero-current state, and at tt and ss_cold
the threshold came up at 0 mV. The stacked diode is now fed from a separate
uncascoded copy of iref, whose error moves the cascode bias by a few mV only.

3. Series threshold resistor in the follower path
-------------------------------------------------

Moving R_th into the followers' source path, carrying the pair's sink
current, removes the PMOS source but makes the sink's drain follow
vdd - V_GS. The sink's output conductance then spread the trip from 201 to
305 mV over the corners. That variant was dropped.

4. Slow threshold settling after det_en
---------------------------------------

A PMOS mirror of 80/4 um with about 10 pF of gate charge slewed for more
than 200 ns on 10 uA after det_en rose, so the trip read at 100 ns was
wrong. The mirror is now 40/2 um and settles inside the two reference
cycles that the search allows.

5. Comparator kickback on the hold capacitors
---------------------------------------------

The comparator's 20 um2 PMOS pair holds about as much channel charge as a
200 fF hold capacitor, and the first cut kicked the inputs by -356 and
+190 mV. Dummy devices driven opposite to the tail cancel most of it, and
the kick is now 85 to 150 mV common mode, settling before the next edge.

6. Comparator delay at ss_cold
------------------------------

At vddh = 1.08 V and a 0.7 V input common mode the input pair has 0.38 V
of gate drive and works in weak inversion, and the first cut took 15.5 ns
to decide. An 80/0.25 um pair of the same area decides in 3.6 ns.

7. Whole-circuit run too slow
-----------------------------

The first ``whole`` run at tt took 19.5 min of CPU. A trrandom source with
20 ps samples cut the time step to about 4 ps, and Gear integration at
reltol 1e-4 kept it near 9 ps while the tank oscillated. The noise source
now takes 200 ps samples (2.5 GHz of bandwidth), and the deck uses
trapezoidal integration at reltol 1e-3, which gave the same frequency
within 0.05 % and the same amplitude within 0.5 % over a 200 ns window.
Gear at reltol 1e-3 was faster too but moved the frequency by 0.6 %, and
was not used. The run now takes 8.7 min on one core.

8. Amplitude spread under mismatch
----------------------------------

In the first six fixed-seed samples of ``whole`` at tt the calibrated
amplitude spanned 184.5 to 253.1 mV, and one sample was above the 240 mV
limit. The detector's trip alone had a sigma of 10.9 mV over six samples,
much of it from the 4 um2 copy of iref that sets I_th. That copy now runs at
40 uA on 16 um2, with R_th cut to 1.6 kOhm so that the trip sits near 185 mV
at tt, and the trip's sigma fell to 8.6 mV. The six samples of ``whole``
then span 168.8 to 237.3 mV and meet the row, with little margin left at
either end. Sinks of four times the area were tried as well, and were
dropped, because they raised the tank load from 85 to 128 fF and did not
reduce the spread.

9. Start-up margin judged at the base current
---------------------------------------------

The core bench tied the DAC's code pins to a node named 1, which no source
drives, so every switch but the base stayed off and the row
core_startup_margin was judged at about 123 uA, not at code 8. The pins now
take the switch level, and the bench runs at code 13, 185 uA at nominal
iref, where the margin reads 1.88 at tt and 1.42 at ff_hot on the extracted
core.

10. Detector threshold 30 % high after the unit change
------------------------------------------------------

With the DAC unit at 2 um fingers, the detector's threshold mirror kept
8 um fingers. The narrow-width shift between the two made I_th about 30 %
high, and the threshold read 84.5 mV instead of 64 mV in the trip bench.
Every copy of nbias now uses fingers of the unit's width.

11. Comparison taken as a redirection in the trip bench
-------------------------------------------------------

In ngspice's control language ``>`` inside ``let`` is an output
redirection, so the first trip bench read every trial as above target and
printed a trip of 48.6 mV. The comparison is written ``gt``.

12. Slow nbias after a code change
----------------------------------

With a DAC unit of 2 x 4 um, nbias carried about 17 pF of gate on the
diode's 110 uS, a recovery time constant near 155 ns. Each time the
switches closed, the units' gate charge moved nbias. After the wake-up of
``whole`` the amplitude overshot to 234 mV and was still 206 mV 275 ns
later, so the final window read 211.7 mV against a settled 199 mV, and the
search's trials were read before the tail current had settled. The unit is
now 1 x 2 um, which cuts the recovery about four times. On the schematic
the trip's sigma stayed at 5.55 mV over 30 samples, because other offsets
dominate it.

13. Bank step after the unit rewrite
------------------------------------

Written as unit MIMs, the bank's largest step read 15.4 fF at ss_cold,
over the 15 fF row. Every bit had one fixed pair of pull devices, so the
small bits carried more parasitic per unit. Switch and pulls now scale
with the bit's unit count. Pull-ups of 0.3/0.5 um scaled with the bit
loaded the off nodes to a Q of 10, and 0.15/2 um units are used instead.
The first extraction also put 35 fF of tank_p to tank_n coupling into the
fixed plates, which sat under the opposite plane, and the fixed units now
face each way in equal numbers.

14. Whole-circuit run time with the drawn arrays
------------------------------------------------

The first drawn bank gave each MIM unit its own switch and pulls, 155 MOS
devices, and with the 138 of the DAC ``whole`` took 18 min on one core.
Nine tenths of that time is the loading of devices, at a time step of
15 ps that the tank sets. Magic extracts a multi-finger device finger by
finger, so each bank device is now one wide finger, 25 in all. The run
after calibration was also shortened by 0.17 us.

15. Tank too capacitive once extracted
--------------------------------------

With the extracted bank and core, code 0 of the bank gave 1509.7 MHz at tt
and 1488.4 MHz at ss_cold, so 1500 MHz was out of reach at ss_cold. The
bank's fixed part was cut to re-centre the range.

16. Trip low at ss_cold
-----------------------

The loop's trip reads 181.3 mV at ss_cold against 188.7 mV at tt and
188.2 mV at ff_hot. Runs at other vddh show the cause: at ss_cold with
vddh at 1.32 V the trip is 188.2 mV, and at tt with 1.08 V it is 180.5 mV,
because the threshold current falls with the drain voltage of its PMOS
source. An R_th of 0.5 um width, to match the bias block's resistor, gave
178.9 mV at ss_cold, and PMOS devices of 4 um length gave 182.5 mV. Neither
was kept, and the row stays open.

17. DRC of the drawn blocks
---------------------------

Dummies with their gates on nbias were kept in LVS as extra devices, so
their gates are tied to vss. Small Metal1 pads under the DAC's switch gate
contacts broke M1.d. In the bank, an n-well over 3 um each way grew a
buried layer whose union with the tie's left a neck under 1 um (NBL.a),
and the tie is drawn without it.

18. Larger comparator too slow at ss_cold
-----------------------------------------

To cut the comparator's share of the trip's spread, the input pair was
tried at 80/0.5 um (40 um2) with latch devices of four times their area.
Its decision took 10.7 ns at ss_cold against the 10 ns row, and the change
was not kept. The trip's sigma stays open.

19. Whole-circuit run time, second pass
---------------------------------------

``whole`` still took 842 s of CPU at tt in the CI run of revision 92f48c7.
Its noise source drew a sample every 200 ps, and each sample is a
breakpoint, so the step averaged 15 ps (19,609 points in the first 300 ns,
against 15,137 with the source removed). A trial of four reference cycles
also held every code for 200 ns where the amplitude was within 1 % of its
end value after 100 ns. The noise now draws a sample every 1 ns, scaled
so that its density at f0 is the tank's 4kT/2Rp, the trials take three
cycles and the timeline is 0.3 us shorter. The step then sits at its
20 ps limit, and the run at tt took 375 s of CPU at 1.58 us. With the
later final window of note 22 the deck of the CI run of revision 02a57bb
runs 1.60 us and took 420 s of CPU alone, still over the 6 min aim. The 20 ps step
reads an ideal 1.5 GHz LC 4.4 MHz low, against 2.5 MHz at 15 ps
(benches/lc_step.sp), which the frequency row must allow for.

20. Trip spread, a longer comparator pair
-----------------------------------------

The comparator's input pair was tried at 80/0.5 um (40 um2) with the
latch unchanged. Over 30 samples of ``trip`` at tt the trip's sigma read
7.87 mV against 8.36 mV, and 7.85 mV with the latch's PMOS also at
8/0.5 um. The trip at the corners moved to 189.4, 183.4 and 192.0 mV (tt,
ss_cold, ff_hot), out of the 185 to 190 mV row at ff_hot. The change was
not kept. A fit of the trip's 30 samples in the CI run of revision 02a57bb
on the comparator's offset and the threshold gives 6.3 mV from the offset
(sigma 1.56 mV), 3.1 mV from the threshold (0.95 mV) and 4.6 mV from the
rest (the followers against the replica, and the two sinks), each an
offset of a few mV divided by the detector's gain of about 0.27. A trip
sigma under 6.8 mV needs a lower offset on all three of these terms, or a
larger detector gain.

21. Bank span short at ff_hot
-----------------------------

With the fixed part cut to 16 units (note 15), code 31 held 680.8 fF a
side at ff_hot, where cap_cmim is at its thin end, against the 700 fF of
row bank_span. The unit MIM is now 2.68 um square rather than 2.6 um, 6 %
more area in every unit. Bench ``bank`` then gave 717.8 fF at ff_hot
(785.5 and 853.2 fF at tt and ss_cold) and a largest step of 9.2 fF, and
bench ``tuning`` put 1500 MHz at codes 14, 10 and 20 (tt, ss_cold,
ff_hot) and 6 to 24 at the eight crossings, against 9 to 30 before.

22. Final amplitude read on the wake-up overshoot
-------------------------------------------------

After a wake-up nbias recovers from the switches' charge with a time
constant near 50 ns, and the amplitude overshoots by about 18 %. The final
window of ``whole``, 70 to 220 ns after the wake-up, then read 3 to 4 mV
over the settled amplitude: 212.1 mV at tt against 208.5 mV before the
disable, with the larger bank unit and bank code 16, over the 210 mV aim
at tt. The final figures are now read 220 to 320 ns after the wake-up,
with 30 ns off in place of 60 ns, and gave 208.7 mV at tt. The trials of
three cycles (note 19) read a code that follows a downward step before the
amplitude has recovered from its dip, so the search there sees about 1 to
2 mV less than the settled amplitude and settles on code 9 at tt where
bench ``step`` settles on code 8. A faster nbias would shorten all three
waits and is not built.

23. Model amplitude with a constant efficiency
-----------------------------------------------

The first model took A = (4/pi) eta I R_p with eta constant, fitted at one
tail code. The tank runs at tt gave eta from 0.53 at code 1 to 1.29 at
code 25 (bank 16, R_p of the idle tank), and the fit at code 9 missed code
5 by 13.5 %. The describing function of the pair's tanh, with its slope
voltage from the pair's small-signal conductance, and the scale k on eta
alone, still missed by 11.4 % at ss_cold (code 13) and 128 % at ff_hot
(code 5, 41 mV just above start-up), because k also raised the
small-signal loop gain and so moved the start-up current. The average
tail current in oscillation is the DC current within 1 %, so the excess
comes from the tail capacitance feeding the pair in pulses at large swing.
Putting k on the slope voltage too (eta = k (pi/4) G1(A / 2 k V_s)) keeps
the start-up current and gives at most 1.7 % at the corners' checks. The
tank's loss is read at the fit run's own frequency, because the
inductor's series loss moves R_p by 3 % across 50 MHz, and the uniform 5
to 8 % error of the first runs at ss_cold and ff_hot came from reading it
at 1500 MHz.

24. Model run stopped by the planted bank fault
-----------------------------------------------

Under the planted fault bank_unit_small the tank at bank 16 runs at
1737 MHz, outside the 1.4 to 1.6 GHz grid of the tank's loss, and the
model bench stopped with an error instead of printing a figure, which is
no catch. The grid now spans 1.2 to 1.9 GHz, and the fault gives
freq_reach of 120 at tt and 151 at ff_hot.

25. Planted layout fault lost to a PCell race
---------------------------------------------

The release run at revision 3ca40f9 stopped the fault core_no_substrate_ties
with its build failed: the kit's PCell library preprocesses its via code
into a file of fixed name under the temporary folder, and the core and
bank GDS builds of two planted faults, run side by side, removed each
other's file. The CI run of the same revision passed all four faults by
chance of timing. Each GDS build now sets TMPDIR to a folder of its own
under build/tmp. Three rounds of the three builds side by side then ran
without error; no sign-off run was made after the fix.

26. Frequency read at the integrator's step
-------------------------------------------

The frequency row and the model's fit read the tank at the 20 ps
trapezoidal step of ``whole``, which reads an LC low by about
(w h)^2 / 12. The model therefore picked its bank code for a frequency
0.3 % below the circuit's, and ``whole`` at tt read 1493.6 MHz where the
tank runs at 1498.2 MHz. ``whole`` now reads the settled tank at the
calibrated codes again over 16 ns at 5 and 2.5 ps (halving moves it by
0.21 MHz), and the model fits its tank run at 5 ps. The picked bank codes
rose by one at the three corners and at six of the eight crossings.

27. Trip read before a slow decision
------------------------------------

The trip bench read comp 6 ns after the deciding edge, where the logic
reads it 50 ns later, on the next rising edge. A comparator slower than
6 ns at a small input would then give a wrong trial. The bench now reads
comp at the next rising edge of clk_ref. To keep the run short, the drive
stops after the clock's high phase, the step is trapezoidal at 40 ps
(Gear at 40 ps damped the tank and read the trip 2.7 mV low at tt), and
the bisection's bracket is centred on 0.1875 V over the tank's
small-signal impedance, so six trials replace seven.

28. Threshold high once R_th was folded
---------------------------------------

R_th was first drawn as eight rsil rows of 57.5 um in series. Each row
adds a pair of contact resistances, so R_th came to 1630 Ohm at tt against
1599 Ohm for the single 460 um resistor. On the extracted detector the
threshold rose from 66.30 to 67.59 mV, and the loop's trip read 191.5,
184.7 and 192.9 mV at tt, ss_cold and ff_hot, out of the 185 to 190 mV row
at tt and ff_hot. The rows are now 56.37 um, and the schematic gives R_th
as the same eight resistors in series. The trip then reads 188.6, 181.4
and 188.9 mV, as on the schematic.

29. Planted detector fault lost to the layout
---------------------------------------------

The fault replica_half_width patched only the detector's schematic. Once
the detector was drawn, the benches simulated its extracted layout, and
the patched run read the clean trips (180.5 mV at tt), so the fault was
no longer caught. The patch now sizes the replica at half width in the
schematic and the layout together, two of its four fingers strapped to
vss, and the detector bench then reads 80.2 mV at tt.

30. Buffer bench on an ideal bias
---------------------------------

The buffer bench fed nbias from an ideal 10 uA diode, so its sinks did not
follow rsil. From the tail DAC's nbias they carry 140.6 uA at tt against
134.7 uA, and at 85 C with slow passives and 0.72/1.08 V only 101.1 uA,
where the gain falls from 1.02 to 0.85. Each copy in the bench now has a
DAC of its own, and the gain row runs at that crossing too.

31. Drawn buffer wiring on lo and the tank
------------------------------------------

Load strips at a 1 um pitch broke the EXTBlock space (EXTB.b) and small
gate pads broke the Metal1 and Metal2 minimum areas; one EXTBlock now
covers the array and the pads are longer. Metal2 over the source columns
beside the drains put 1.31 fF from lo to the source node, and the sources
now use Metal1 alone (1.56 fF a side on lo in all). Metal3 tank lines
beside the axis next to the en lines loaded the tank by about 4.3 fF a
side; Metal5 lines straight up from the gates and one en line on the axis
bring it to about 3.1 fF.

32. Larger comparator, slower and offset at the trip
----------------------------------------------------

The comparator's offset was the largest share of the trip's spread (8.5
of 10.24 mV at ff_hot). Its input pair is now a quad of 40/0.5 um halves,
40 um2 a side, and its latch PMOS 8/0.5 um. Over 30 trip samples the
sigma fell from 8.36 to 4.91 mV at tt and to 4.81 mV at ss_cold. The
drawn comparator decides a 0.1 mV input in 21.9 ns at ss_cold, over the
15 ns row and inside the clock's 25 ns high phase, and its offset at the
loop's trip reads about -3 mV at every corner, against -1.1 to -1.8 mV
before. The loop's trip moved to 186.5, 180.9 and 192.1 mV at tt, ss_cold
and ff_hot, so the 185 to 190 mV row now misses at ff_hot as well as at
ss_cold. The larger pair is kept for its spread, and both rows stay open.

33. Offset of the first drawn comparator
----------------------------------------

The first drawn comparator passed DRC and LVS but read a built-in offset
of 10.0 mV at 0.3 V and 6.9 mV at 0.7 V common mode, and its 1 mV
decisions failed. Unmirrored PCells put a drain beside the gate stub on
one side only (1.2 fF from latch_n to clk_b, 2 fF from latch_n to set_b),
the tail and clk_b tracks ran beside one net of each pair, and stubs
0.6 um shorter on one side left mid_p and mid_n 0.37 fF apart on tail.
The left half is now mirrored, the pair tracks are shielded by vss on
their outer side and span symmetrically, and devices on other nets sit
beyond the pair tracks. The built-in offset fell to -0.26 and -0.06 mV.

34. Comparator offset at 0.3 V common mode
------------------------------------------

With a switch tail the PMOS pair runs in strong inversion at 0.3 V common
mode, and the latch PMOS offsets referred to the input barely fall with a
larger pair: 30 samples at tt on the schematic gave 3.83 mV before and
4.74 mV after, against 1.46 and 1.30 mV at 0.7 V. A current-limited tail
collapsed the pair's drain voltage and was worse. In the loop det and ref
sit near 0.5 V, where the trip samples show the comparator's share cut
from 6.3 to 2.2 mV at tt.

35. Joined fingers for a faster netlist
---------------------------------------

Magic extracts a finger as a device, so the trip bench simulates about 400
MOS devices and takes 100 s of CPU at tt. Parallel fingers joined into one
instance with m, same nodes and capacitors, gave the same nominal figures
(trip 186.501 mV both, unload 2.0930 against 2.0936 %) in 29 s. But the kit
draws its absolute width and length deviations once an instance, so a group
of m fingers shares one draw, and 30 trip samples at tt read a sigma of 7.8
mV against 4.91 mV finger by finger. Joined with ng instead of m, the width
deviation falls below the finger view's and the nominal moved (trip 187.3
mV, unload 0.96 %), because the model treats fingers of one instance
otherwise. Neither netlist reads the circuit as drawn, so the blocks stay
simulated finger by finger and CI keeps the cost. Entry 44 joins only
the DAC's and buffer's DC devices, after which CI took 29.8 to 31.0 min
(entry 43).

36. Other ways to a shorter CI
------------------------------

KLU as the linear solver made the trip bench slower (117 against 103 s),
because the devices, not the matrix, take the time. A reltol of 1e-3 in the
trip bench saved 29 % but moved the trip from 186.5 to 187.9 mV and the
unload from 2.09 to 2.84 %. `whole` at a 40 ps step took 554 s against
781 s for its deck and read the same amplitude (192.21 against 192.22 mV),
LO within 0.25 mV and the same code, but a start-up 0.8 ns (4.6 %) longer,
so it stays at 20 ps. The detector bench moved from Gear at 10 ps to the
trapezoidal rule at 40 ps (36 s against 102 s, trip within 0.07 mV at all
nine corners and temperatures), and the configurations other than the main
one now run under nice.

37. Comparator at 0.7 V common mode on a slow, cold corner
----------------------------------------------------------

The comparator bench fed its inputs through 10 kOhm and 200 fF, values
from before the detector's hold capacitors grew to 0.49 pF. A 1 uA step
into det and ref of the extracted detector, driven at 178 mV, reads 4.2 to
4.4 kOhm at ss_cold, 4.7 to 4.8 kOhm at tt and 5.4 kOhm at ff_hot, so the
bench now drives through 5.5 kOhm into the detector's own cmim and its
wiring. The kick left on the inputs at the next edge fell from 212 to 21
uV at ss_cold, and the comparator then showed that it does not fire at
all at 0.7 V common mode there (0.72 V, 1.08 V, -20 C): its PMOS pair has
about 0.35 V of gate drive, and at 1 mV and 0.1 mV the latch stays reset
through the whole high phase. The old bench's kick had pushed it over, in
21.9 ns. At the same corner it decides 1 mV right at 0.5, 0.6 and 0.65 V
common mode, with at most 9.4 ns at 0.1 mV, and in the loop det sits near
0.44 V there. At tt and ff_hot the delays are 3.2 and 2.3 ns. The rows
comparator_negative and comparator_delay stay open at ss_cold; design
failures 39, 40 and 42 record what was tried since.

38. Configurations under nice starved
-------------------------------------

To let the main configuration's long runs take the cores first, the other
configurations ran under nice 10 in a clean-clone CI run of revision
0d5d6c5. The main configuration used 363 core-minutes in 57 min, and the
crossings' range runs, at a tenth of a core's share while it ran, passed
signoff's 30 min time-out at seven of eight crossings, so the crossings
configuration failed. All configurations run at one priority again.

39. Comparator mid nodes reset to vss
-------------------------------------

At 0.7 V common mode and vddh 1.08 V at ss and -20 C the comparator did
not fire within the clock's high phase (design failure 37). Its mid nodes
were reset to vss, so each evaluation first charged them from 0 V to a
PMOS threshold before the latch PMOS conducted, and then the latch nodes
to an NMOS threshold, all from the pair's weak-inversion current of about
1 uA into some 100 fF a node with the extracted wiring. On the schematic
with the extracted wiring added as lumped capacitors (49 fF a mid node,
43 fF a latch node) it failed as the extracted layout did, and with the
latch PMOS halved as well. The mid nodes are now shorted together in reset
instead of pulled to vss: they fall only to about a PMOS threshold through
the latch PMOS, so evaluation starts there, and the short still removes
the last decision's imbalance. An NMOS alone equalised as fast as a
transmission gate. On that schematic, with the equaliser, halving the
latch PMOS or NMOS, a lower output inverter threshold, a tail switch of
twice the width and latch devices of 0.3 um length each gained at most
1.4 ns of 17.5 ns. The extracted comparator then decides 0.1 mV in 19.3 ns at ss_cold
and 0.7 V, over the 15 ns row, and 1 mV of either sign right; 3.1 and
2.2 ns at tt and ff_hot (signoff run of osc_comparator on revision
1499f5e). The trip's sigma at ff_hot read 5.90 mV against 5.57 mV with
the equaliser alone (30 samples, signoff sim trip on an experimental
tree of that netlist and layout). The equaliser was withdrawn again
(design failure 42).

40. Wider comparator pairs and the trip's sigma
-----------------------------------------------

In weak inversion the pair's current goes with W/L, so wider or shorter
pairs were tried with the equaliser of design failure 39, each drawn,
extracted and run in the comparator bench at ss_cold and in 30 trip
samples at ff_hot (signoff run and signoff sim trip on experimental trees
of revision fb66c60):

=====================  ==========  ===============  ============
Pair a side (um)       Delay (ns)  Trip sigma (mV)  Trip (mV)
=====================  ==========  ===============  ============
80 / 0.5               19.3        5.90             193.2
100 / 0.4              13.0        7.66             194.2
120 / 0.35             10.2        7.83             195.2
120 / 0.5              12.2        8.49             198.2
80 / 0.3               17.9
80 / 0.35              17.7
=====================  ==========  ===============  ============

Delay is at 0.1 mV at ss_cold and 0.7 V; sigma and trip are at ff_hot,
where the old comparator gave 5.57 mV and 192.1 mV. The sigma grew with
the pair's width: at one area (80 / 0.5 and 100 / 0.4 um) it still rose,
and 120 / 0.5 um, of 1.5 times the area, gave the most. In the loop the comparator's offset at the
trip (det minus ref when it flips) had a sigma of 1.16 mV with the old
comparator and 1.33, 1.59, 1.68 and 1.97 mV with the four pairs above in
that order, while the offset bench, driven through 5.5 kOhm and the hold
capacitor, gave 2.00 mV for the old comparator and 1.78 mV for 120 / 0.35
um at 0.73 V common mode at ff_hot. The loop's det is driven by the
followers, which conduct only near the tank's peaks, and ref by the
replica, so charge that the pair draws at the start of evaluation is
restored differently on the two sides; that this grows with width is a
reading of the numbers above and was not isolated. With 120 / 0.35 um the
trip's 3-sigma end at ff_hot reached 218.0 mV, over the 213.8 mV row, so
the pair stays at 80 / 0.5 um.

41. Tolerances of whole
-----------------------

whole's deck on the blocks a finger a device takes about 10 ms a step. With
abstol 0.1 nA and vntol 10 uV, against the defaults of 1 pA and 1 uV, its
deck from the CI run of revision 9ba9dbc took 654 s of CPU at tt, with the
other cores busy, against 781 s alone on an idle core, and amplitude, LO,
power, start-up, settle cycles and code moved by 0.13 mV, 0.15 mV,
0.08 uW, 0, 0 and 0. whole runs with them; its deck is still over the
7 min plan (whole_time).

42. Comparator mid nodes defined by leakage alone
-------------------------------------------------

With the equaliser of design failure 39 the mid nodes had no path to a
rail while the clock is held low (reset): they sit between the pair's
leakage from the floating tail and the latch PMOS's leakage into the
reset latch nodes. In the .ci/run of revision aa75423 the tuning bench,
which holds the comparator's clock at 0 V as the clock gate does after
calibration, failed its operating point at ss_cold (gmin and source
stepping failed, then the transient operating point), so bank_reach gave
no value and the main configuration failed. A weak pull-down that keeps
the speed would need a new device, its drawing and the trip's sigma
measured again, which did not fit this stage; the comparator went back to
its mid nodes reset to vss (revision 7c0cf80), and comparator_delay and
comparator_negative stay open at ss_cold as before.

43. CI past its time-out on a clean clone
-----------------------------------------

The ``.ci/run`` of the landed revision 850ee1c, on a clean clone with HOME
empty on 8 cores, failed after 112.6 min. The eight configurations started
side by side, each ``signoff run`` with a job for every core, so 16 to 29
processes shared the 8 cores. The first eight ``whole`` runs had about
25 min of CPU each after 36 min of wall time, and signoff's 45 min time-out
ended six of the nine, so nine rows of the main configuration gave no
value. The same benches had passed in 69.5 min (revision 1f50093), 58.9
min (714f478) and 86.7 min (9ba9dbc), each time over the 30 min aim, since
the extracted blocks held about 600 MOS devices in ``whole`` and 400 in
the trip bench, a finger each, and the main configuration alone used 366
to 428 core-minutes. The fingers of the DAC's and buffer's DC devices are
now joined (entry 44), each trip trial ends once the StrongARM has
resolved, 10 ns into the clock's high phase, or else at the end of that
phase (28 or 44 ns against 69 ns), and the main configuration runs beside
one lane that takes the other configurations in turn, with jobs that add
up to the cores. With 6 jobs and a lane of 2, the clean-clone ``.ci/run``
of revision 6e0861d passed in 1828 s, the main configuration taking 1801 s
and the lane 985 s, so the lane now has one core and the main
configuration seven. The runs of revisions 05f50b5 and 9e72191 then
passed in 1789 s and 1861 s, the lane and the main configuration ending
within three minutes of each other, so the 30 min aim is met only in some
runs.

44. Joined detector and the trip's sigma
----------------------------------------

With the fingers of every DC device joined in the DAC, detector and buffer
(the detector's 99 MOS devices to 31), the nominal figures held (trip
186.501 mV at tt as finger by finger, 180.87 and 192.08 mV at ss_cold and
ff_hot; ``whole`` at tt 192.25 against 192.35 mV, same codes), but 30
trip samples read a sigma of 6.58, 5.68 and 8.25 mV at tt, ss_cold and
ff_hot against 4.91, 4.60 and 5.57 mV finger by finger, and the 3-sigma
range at ff_hot reached 214.4 mV, over the 213.8 mV row. Each view draws
other dies, and the sigma of 30 samples has a standard error of about
13 %, but two more draws with the detector finger by finger gave 4.96 mV
at tt each. The kit draws a device's length and width deviation once an
instance, so a joined group shares one; by the kit's 2 nm of length that
moves the detector's mirrors and sinks by about 0.1 %, too little to
explain the rise, and which device's joining raises it was not isolated.
The detector's DC devices set the trip's offset and threshold, so the
detector is simulated finger by finger, and the DAC's iref diode, whose
mismatch moves the threshold, stays apart too. The DAC's units and the
buffer's sinks and switches are joined. A run of 60 samples in each view,
started at tt, was stopped unfinished when this view was dropped.

45. Macro LVS through the substrate alone
-----------------------------------------

The first layout of osc_analog failed LVS in signoff/osc_analog.toml. The
DAC's vss spine had no metal path to the macro's vss rail, so the DAC's
ground reached the rest only through the substrate ties, which netgen
joins but signoff's substrate check refuses. A strap from the DAC's vss
spine to the rail fixed it, and LVS of the macro then matched.

46. Sleep deck lost the logic in its second run
-----------------------------------------------

The first sleep deck ran one transient with clk_ref held low and a second,
after ``reset``, with clk_ref running. ngspice did not load the logic's
co-simulation again for the second run and warned of mismatched input and
output counts (5/0 and 8/0), and signoff read the run as giving no value,
so both sleep rows went unmeasured. The deck now runs one transient of
800 ns, clk_ref held low to 400 ns and running after it, and reads the
two currents over 200 to 400 ns and 600 to 800 ns.

47. Power row counted the bench's bias mirror
---------------------------------------------

When the bench's ideal iref source became a PMOS mirror from vddh, so that
an open iref pin sits at the mirror's compliance in power-down, ``whole``
at tt read 321.8 uW against 306.5 uW before. The mirror's own diode branch
of 10 uA drew from vddh and was counted as the IP's power. Its branch now
has a supply of its own, and the power again counts iref (from vddh) and
the IP's own currents, not the bias block.

48. CI over its aim with the analog macro
-----------------------------------------

With every tank bench on the extracted macro, the clean-clone ``.ci/run``
of revision d4ce94a passed in 2921 s against 1789 s on the six blocks, with
269.4 core-minutes against 185.6. The macro's flat netlist brings the
detector, the comparator and 14 extracted kit cells into every tank bench,
and 1199 capacitors, 475 more than the blocks' own, of which 560 are
under 0.1 fF; ``whole`` took about 12 min a run under CI's load against
9.3, and step and range two to three times their time on the blocks. The
new benches add about 16 core-minutes (wake, sleep and the search from a
cold bias). That run already held two changes, the search from a cold
bias ending at 1.06 us rather than running the whole timeline, and the
mismatch samples of ``whole`` skipping the fine-step window (about 1 min
each). A third, the block and macro configurations following the main one
with its 7 jobs instead of queueing behind the crossings on one core,
brought the run of revision 75ce59f to 2609 s with the same figures. The trip bench stays on the blocks (macro_trip), which keeps
about 20 core-minutes out. Lumping the smallest coupling capacitors to
ground was not tried, because the netlist would then read another circuit
than the one signoff matched. ci_time stays listed.

49. Prescaler's limiter too slow at ss_cold
------------------------------------------

At ss_cold (1.08 V, -20 C) no version of the prescaler's limiter counted
right at 1.5 GHz from 50 mV a side; bench ``prescaler``, 32 windows of
50 and 150 mV a side at 1.4 and 1.6 GHz at each corner. Three attempts
are recorded.

* An NMOS pair with diode loads, a PMOS-copy and NMOS-mirror second
  stage and an inverter held at its threshold by a 110 kOhm resistor. It
  counted every window at tt and ff_hot, but at ss_cold the inverter's
  output swung only 0.27 to 0.60 V and the divider saw no edge; it drew
  134 uA at tt and 205 uA at ff_hot from a resistor reference.
* The same pair with a constant-gm reference and cross-coupled loads
  beside the diodes (gain about 2 to 3). The pair gave about 160 mV at
  ss_cold, but the second stage drifted several uA out of balance and
  held the inverter's input 0.15 to 0.3 V off its threshold; 32 of 32
  windows wrong at ss_cold, 101 and 134 uA at tt and ff_hot.
* The pair's output through a capacitor into self-biased stages, so that
  no offset builds up. Inverters at their own threshold had a gain of
  0.27 at 1.5 GHz at ss_cold, where they sit near the threshold of both
  devices. NMOS stages loaded by a PMOS current of eight times the
  reference, followed by a self-biased inverter reached through a
  capacitor, counted every window at tt and ff_hot (126.5 and 172.6 uA,
  pull 0.022 and 0.009 %), and are the present circuit; at ss_cold the
  inverter still had too little swing at 50 mV (33 windows wrong). A
  third NMOS stage in place of the inverter drifted in its DC level with
  the swing and failed at tt and ff_hot instead.

The prescaler therefore counts at tt and ff_hot and not at ss_cold
(prescaler_ss_cold in signoff/pending). The limiter needs more gain per
unit of capacitance at 1.08 V and -20 C than these stages give, for
example a differential current-mode chain with resistor loads from a
reference that tracks the threshold.

50. First fine window counted eight periods
-------------------------------------------

In the first logic the fine search's first window opened at the edge that
set the pass to fine, so the counter sampled the old window length and
counted eight periods, read as 32. The trial at fine code 32 then always
read slow, and the fine search ended on the wrong half (logic bench at
ss_cold, 1504.1 MHz, 0.275 % off). The pass is now set when the
amplitude search hands over, three edges before the first window.

51. Fine bank's step under mismatch
-----------------------------------

The fine bank's unit is one varactor of 0.15 x 0.33 um a side. At the
nominal corners its largest step is 0.303, 0.282 and 0.320 MHz (tt,
ss_cold, ff_hot, with 100 mV a side), but five mismatch samples at tt gave
a largest step of 0.321 to 0.454 MHz, at the carry from 31 to 32, because
the kit's width term weighs heavily on a 0.15 um device. The fine search
keeps the nearer of two neighbouring codes, so a step of 0.45 MHz adds
0.005 % to the error after the search, well inside its 0.2 %; the 0.35 MHz
row is judged at the nominal corners and the mismatch figure stays listed
(fine_lsb_mismatch). Thermometer coding of the top bits would remove the
carry.

52. Logic lost in whole under a path with capitals
--------------------------------------------------

The clean-clone ``.ci/run`` of revision ed04d71, cloned under /tmp/ciX,
ran every ``whole`` run without its logic: ngspice lowercased the path of
the logic image in the d_cosim model card, which runs on to a
continuation line, answered "Unable to open input file", warned of
mismatched input and output counts (28/0 and 22/0), and ran on with the
tail code at 0, so the amplitude at tt read 62 mV and the search never
ended; one sample's ngspice hung at its start. The plain decks were not
hit, because signoff gives them a link of its own in the run folder. The
deck runner of the command benches (osc/spice.py) now does the same, a
lowercase link to the image in the run folder, and fails a run whose log
holds either message (tests/cases/test_spice.py). The runs of ``whole``
at the three corners with ``signoff sim`` from /work/main were not
affected. After the fix, ``whole`` at tt from a clone of revision d61a131
under /tmp/CaseW loaded its logic and gave the same figures as from
/work/main (1501.329 MHz, 207.28 mV, tail code 9); CI was not run again.

53. iref starved by its power-down switch, slow and cold
--------------------------------------------------------

The power-down switch in the iref path was an NMOS of 2/0.13 um with its
gate on pd_n at vddh and its source on the DAC's iref diode. With slow
transistors at -20 C and vddh 1.08 V it had about 0.6 V of gate drive
over a source near 0.49 V, so it ran near threshold, the iref pin rose
toward vddh and the bias block ran out of compliance. ``whole`` at the
crossing ss_cold_bcs (signoff sim, crossings configuration, bank code 20)
delivered 10.195 of the bias block's 14.112 uA into iref (72.2 %) with
the pin at 0.999 V; the detector's threshold copies iref, so the search
ended at tail code 1 with 133.2 mV and an LO of 126.5 mV. At ss_cold the
same bench delivered 9.936 of 10.655 uA (93.2 %, pin at 0.936 V) and read
184.0 mV. No bench had run ``whole`` at that crossing since before the
power-down devices were drawn, and the crossings' range run read the
starved 108.1 mV at code 0 as its row holding.

Sizing was done on operating points of the bias block, the switch and the
DAC alone, run by hand: at ss_cold_bcs a 2/0.13 um PMOS beside the NMOS
delivered 98.7 % with the pin at 0.69 V, an NMOS of 5 um 98.6 % at
0.71 V, and one of 8 um in two fingers 99.8 % at 0.53 V, with 27 nA of
switch leakage in power-down at ff_hot against 4 nA for 2 um. The switch
is now the 8 um NMOS, drawn in two fingers under one poly bar in the
macro's power-down row (layout/osc_analog.py); osc_analog passes DRC,
LVS and its LEF check in signoff/osc_analog.toml. With it ``whole``
delivers 99.6 % at ss_cold_bcs (pin at 0.574 V, bank code 21, tail code
0, 186.3 mV, LO 200.7 mV) and 100.2 % at ss_cold (0.484 V, 202.0 mV, LO
194.9 mV); the power-down current at ff_hot went from 1423.4 to
1440.2 nA, at tt from 37.2 to 37.4 nA, and the wake-up at tt from 214.5
to 211.9 ns (``sleep`` and ``wake`` with signoff sim before and after).
The crossings configuration keeps ``whole`` at ss_cold_bcs as the row
amplitude_cold_fast_passives.
