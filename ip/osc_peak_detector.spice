* ----------------------------------------------------------------------------
* osc_peak_detector.spice    tank peak detector with replica threshold
* ----------------------------------------------------------------------------
.subckt osc_peak_detector tank_p tank_n vdd det ref det_en nbias vddh vss

* ----------------------------------------------------------------------------
* Followers and replica
* ----------------------------------------------------------------------------
* Each device is its own instance, so the pair and the replica draw their own
* mismatch. The replica carries the pair's whole sink current alone.
XMfollower_p    vddh   tank_p     det   vss  sg13_lv_nmos  w=26u   l=1u    ng=4   $ 26 um2, weak inversion
XMfollower_n    vddh   tank_n     det   vss  sg13_lv_nmos  w=26u   l=1u    ng=4   $ 26 um2, weak inversion
XMreplica       vddh   threshold  ref   vss  sg13_lv_nmos  w=26u   l=1u    ng=4   $ same as one follower

* hold capacitors, bottom plates at vss
XChold_det      det    vss        cap_cmim   w=18u   l=18u                        $ 0.49 pF, low ripple
XChold_ref      ref    vss        cap_cmim   w=18u   l=18u                        $ equal to det

* ----------------------------------------------------------------------------
* Sinks
* ----------------------------------------------------------------------------
XMsink_det      sink_det  nbias   vss       vss  sg13_lv_nmos  w=3u    l=2u    ng=3   $ 7.5 uA, pair's whole sink, 6 um2
XMswitch_det    det       det_en  sink_det  vss  sg13_lv_nmos  w=2u    l=0.13u ng=1   $ 1 mV drop
XMsink_ref      sink_ref  nbias   vss       vss  sg13_lv_nmos  w=3u    l=2u    ng=3   $ 7.5 uA, replica alone, 6 um2
XMswitch_ref    ref       det_en  sink_ref  vss  sg13_lv_nmos  w=2u    l=0.13u ng=1   $ 1 mV drop

* ----------------------------------------------------------------------------
* Threshold source
* ----------------------------------------------------------------------------
* I_th is a copy of iref and R_th is rsil, so I_th*R_th is a ratio of rsil
* resistors. The copy's drain would sit 0.4 V above the diode's, and the
* mirror's output conductance would then move I_th by 30 % over the corners.
* A cascode biased from a stacked diode holds that drain at the diode's V_DS.
XMmirror        mirror_drain  nbias      vss           vss   sg13_lv_nmos  w=16u  l=2u     ng=16   $ 40 uA, 32 um2 for offset
XMcascode       mirror_top    stack_top  mirror_drain  vss   sg13_lv_nmos  w=32u  l=0.5u   ng=8   $ source at the diode's V_DS
XMswitch_mirror pmos_gate     det_en     mirror_top    vss   sg13_lv_nmos  w=8u   l=0.13u  ng=2
XMpmos_diode    pmos_gate     pmos_gate  vddh          vddh  sg13_lv_pmos  w=160u l=2u     ng=16  $ W/L 80, weak inversion
XMpmos_source   threshold     pmos_gate  vddh          vddh  sg13_lv_pmos  w=160u l=2u     ng=16  $ sized for 0.12 V across
XMpullup        pmos_gate     det_en     vddh          vddh  sg13_lv_pmos  w=1u   l=0.13u  ng=1   $ off-state hold
* R_th is 1.6 kOhm of rsil, trimmed at tt, in eight rows of 56.37 um. The
* length is cut from 57.5 um so that the seven extra contact pairs leave the
* total at the single 460 um resistor's 1599 Ohm at tt.
XRthreshold0    threshold     threshold_1   vss          rsil  w=2u  l=56.37u
XRthreshold1    threshold_1   threshold_2   vss          rsil  w=2u  l=56.37u
XRthreshold2    threshold_2   threshold_3   vss          rsil  w=2u  l=56.37u
XRthreshold3    threshold_3   threshold_4   vss          rsil  w=2u  l=56.37u
XRthreshold4    threshold_4   threshold_5   vss          rsil  w=2u  l=56.37u
XRthreshold5    threshold_5   threshold_6   vss          rsil  w=2u  l=56.37u
XRthreshold6    threshold_6   threshold_7   vss          rsil  w=2u  l=56.37u
XRthreshold7    threshold_7   vdd           vss          rsil  w=2u  l=56.37u

* stacked diode, cascode bias one V_GS above the diode's
* fed by a plain copy of iref, whose error moves the bias by a few mV only
XMfeed          feed_gate     nbias      vss           vss   sg13_lv_nmos  w=4u   l=2u     ng=4   $ 10 uA, uncascoded
XMswitch_feed   feed_pmos     det_en     feed_gate     vss   sg13_lv_nmos  w=2u   l=0.13u  ng=1
XMfeed_diode    feed_pmos     feed_pmos  vddh          vddh  sg13_lv_pmos  w=10u  l=1u     ng=2
XMfeed_source   stack_top     feed_pmos  vddh          vddh  sg13_lv_pmos  w=10u  l=1u     ng=2
XMfeed_pullup   feed_pmos     det_en     vddh          vddh  sg13_lv_pmos  w=1u   l=0.13u  ng=1   $ off-state hold
XMstack_top     stack_top     stack_top  stack_mid     vss   sg13_lv_nmos  w=8u   l=0.5u   ng=2   $ as the cascode
XMstack_bottom  stack_mid     stack_mid  vss           vss   sg13_lv_nmos  w=4u   l=2u     ng=4   $ as the iref diode

.ends osc_peak_detector

