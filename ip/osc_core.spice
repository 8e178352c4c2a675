* ----------------------------------------------------------------------------
* osc_core.spice    weak-inversion cross-coupled NMOS pair
* ----------------------------------------------------------------------------
.subckt osc_core tank_p tank_n tail vss

* pair, three segments a side in ABB-AAB order
* 100 uA a side, IC near 0.25, gm/ID near 24, 90 um a side in 9 fingers
XM1S0  tank_p  tank_n  tail  vss  sg13_lv_nmos  w=30u  l=0.13u  ng=3
XM1S1  tank_p  tank_n  tail  vss  sg13_lv_nmos  w=30u  l=0.13u  ng=3
XM1S2  tank_p  tank_n  tail  vss  sg13_lv_nmos  w=30u  l=0.13u  ng=3
XM2S0  tank_n  tank_p  tail  vss  sg13_lv_nmos  w=30u  l=0.13u  ng=3
XM2S1  tank_n  tank_p  tail  vss  sg13_lv_nmos  w=30u  l=0.13u  ng=3
XM2S2  tank_n  tank_p  tail  vss  sg13_lv_nmos  w=30u  l=0.13u  ng=3

* end dummies
XD1    vss     vss     vss   vss  sg13_lv_nmos  w=10u  l=0.13u  ng=1
XD2    vss     vss     vss   vss  sg13_lv_nmos  w=10u  l=0.13u  ng=1

.ends osc_core
