* ----------------------------------------------------------------------------
* osc_analog.spice    analog macro: six blocks, power-down and the kit cells
* ----------------------------------------------------------------------------
* Every pin that the logic drives or reads is at vddh levels. ind_p and ind_n
* are the tank lines, taken to the two inductors outside the macro.
.subckt osc_analog vdd vddh vss iref pd ind_p ind_n bank4 bank3 bank2 bank1 bank0
+ lo_p lo_n clk_ref en det_en code4 code3 code2 code1 code0 comp

* ----------------------------------------------------------------------------
* Tank, tail and bias
* ----------------------------------------------------------------------------
XCORE   ind_p    ind_n    tail     vss      osc_core
XBANK   ind_p    ind_n    bk4 bk3 bk2 bk1 bk0 vdd vss  osc_cap_bank
XDAC    tail     iref_dac nbias    sw4 sw3 sw2 sw1 sw0 sw_base vss  osc_tail_dac

* ----------------------------------------------------------------------------
* Amplitude loop and LO buffer
* ----------------------------------------------------------------------------
XDET    ind_p    ind_n    vdd      det      ref      det_en   nbias    vddh  vss  osc_peak_detector
XCMP    det      ref      clk_comp comp     vddh     vss      osc_comparator
XBUF    ind_p    ind_n    lo_p     lo_n     nbias    sw_base  vddh     vss   osc_buffer

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* pd high opens the iref path, so that the bias block's output rises to its
* compliance near vddh and carries no current, and holds nbias at vss, so
* that every copy of iref (tail, detector, buffer) is off.
XMpd_iref   iref     pd_n     iref_dac  vss   sg13_lv_nmos  w=8u    l=0.13u ng=2   $ 14 uA with 40 mV across it at ss, -20 C, 1.08 V
XMpd_nbias  nbias    pd       vss       vss   sg13_lv_nmos  w=1u    l=0.13u ng=1   $ off leakage a thousandth of iref hot

* Wake-up charge. nbias carries about 5.5 pF, which iref alone recharges
* from 0 V in 160 to 240 ns. While nbias is below its working level the
* sense device is off, the weak load holds kick high, and the follower from
* vddh charges nbias. The sense device is four diode units, so it outruns
* the load's current about 100 mV below the working level, where kick falls
* and the follower turns off; iref brings the last 100 mV. In power-down,
* kick is held at vss so that the follower does not fight XMpd_nbias.
XMkick      vddh     kick     nbias     vss   sg13_lv_nmos  w=4u    l=0.5u  ng=1   $ 5.5 pF by 0.3 V in about 20 ns
XMsense     kick     nbias    vss       vss   sg13_lv_nmos  w=4u    l=2u    ng=1   $ four iref diode units, 10 uA when settled
XMload      kick     pd       vddh      vddh  sg13_lv_pmos  w=0.3u  l=10u   ng=1   $ about 1 uA, a tenth of the sense's
XMkick_off  kick     pd       vss       vss   sg13_lv_nmos  w=0.5u  l=0.13u ng=1   $ follower off in power-down
Xpd_inv     pd_n     pd       vddh      vss   sg13g2_inv_1

* ----------------------------------------------------------------------------
* Kit cells at the logic's edge
* ----------------------------------------------------------------------------
* bank pin buffers
XB4     bk4      bank4    vddh     vss      sg13g2_buf_1
XB3     bk3      bank3    vddh     vss      sg13g2_buf_1
XB2     bk2      bank2    vddh     vss      sg13g2_buf_1
XB1     bk1      bank1    vddh     vss      sg13g2_buf_1
XB0     bk0      bank0    vddh     vss      sg13g2_buf_1

* enable buffer and tail switch gates
Xen_in      en_cell     en          vddh vss  sg13g2_buf_1
Xsw4        sw4         code4       en_cell  vddh vss  sg13g2_and2_1
Xsw3        sw3         code3       en_cell  vddh vss  sg13g2_and2_1
Xsw2        sw2         code2       en_cell  vddh vss  sg13g2_and2_1
Xsw1        sw1         code1       en_cell  vddh vss  sg13g2_and2_1
Xsw0        sw0         code0       en_cell  vddh vss  sg13g2_and2_1
Xsw_base    sw_base     en_cell     vddh vss  sg13g2_buf_1

* comparator clock gate
Xcomp_cg    clk_comp    clk_ref     det_en      vddh vss  sg13g2_lgcp_1

.ends osc_analog
