* ----------------------------------------------------------------------------
* osc_core.spice    weak-inversion cross-coupled NMOS pair
* ----------------------------------------------------------------------------
.subckt osc_core tank_p tank_n tail vss

* pair, six segments a side in ABBA order
* 100 uA a side, IC near 0.25, gm/ID near 24, 90 um a side in 18 fingers
XM1S0  tank_p  tank_n  tail  vss  sg13_lv_nmos  w=15u  l=0.13u  ng=3
XM1S1  tank_p  tank_n  tail  vss  sg13_lv_nmos  w=15u  l=0.13u  ng=3
XM1S2  tank_p  tank_n  tail  vss  sg13_lv_nmos  w=15u  l=0.13u  ng=3
XM1S3  tank_p  tank_n  tail  vss  sg13_lv_nmos  w=15u  l=0.13u  ng=3
XM1S4  tank_p  tank_n  tail  vss  sg13_lv_nmos  w=15u  l=0.13u  ng=3
XM1S5  tank_p  tank_n  tail  vss  sg13_lv_nmos  w=15u  l=0.13u  ng=3
XM2S0  tank_n  tank_p  tail  vss  sg13_lv_nmos  w=15u  l=0.13u  ng=3
XM2S1  tank_n  tank_p  tail  vss  sg13_lv_nmos  w=15u  l=0.13u  ng=3
XM2S2  tank_n  tank_p  tail  vss  sg13_lv_nmos  w=15u  l=0.13u  ng=3
XM2S3  tank_n  tank_p  tail  vss  sg13_lv_nmos  w=15u  l=0.13u  ng=3
XM2S4  tank_n  tank_p  tail  vss  sg13_lv_nmos  w=15u  l=0.13u  ng=3
XM2S5  tank_n  tank_p  tail  vss  sg13_lv_nmos  w=15u  l=0.13u  ng=3

* end dummies
XD1    vss     vss     vss   vss  sg13_lv_nmos  w=5u   l=0.13u  ng=1
XD2    vss     vss     vss   vss  sg13_lv_nmos  w=5u   l=0.13u  ng=1

.ends osc_core
