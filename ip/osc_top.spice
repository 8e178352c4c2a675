* ----------------------------------------------------------------------------
* osc_top.spice    oscillator IP top level
* ----------------------------------------------------------------------------
.subckt osc_top vdd vddh vss iref pd clk_ref rst_n en bank4 bank3 bank2 bank1 bank0
+ lo_p lo_n tail4 tail3 tail2 tail1 tail0 cal_done

* inductors
XLP     vdd      tank_p   vss      osc_inductor
XLN     vdd      tank_n   vss      osc_inductor

* analog macro
XANA    vdd vddh vss iref pd tank_p tank_n bank4 bank3 bank2 bank1 bank0
+       lo_p lo_n clk_ref en det_en code4 code3 code2 code1 code0 comp  osc_analog

* calibration logic
XCTL    clk_ref  rst_n    en       pd       comp     code4 code3 code2 code1 code0 det_en
+       tail4 tail3 tail2 tail1 tail0 cal_done vddh vss  osc_control

.ends osc_top
