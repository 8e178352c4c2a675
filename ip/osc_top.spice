* ----------------------------------------------------------------------------
* osc_top.spice    oscillator IP top level
* ----------------------------------------------------------------------------
.subckt osc_top vdd vddh vss iref pd clk_ref rst_n en bank4 bank3 bank2 bank1 bank0
+ lo_p lo_n tail4 tail3 tail2 tail1 tail0 cal_done
+ fll_en track target11 target10 target9 target8 target7 target6 target5 target4
+ target3 target2 target1 target0 locked bank_out4 bank_out3 bank_out2 bank_out1 bank_out0
+ fine_out5 fine_out4 fine_out3 fine_out2 fine_out1 fine_out0

* inductors
XLP     vdd      tank_p   vss      osc_inductor
XLN     vdd      tank_n   vss      osc_inductor

* analog macro
XANA    vdd vddh vss iref pd tank_p tank_n bk4 bk3 bk2 bk1 bk0
+       lo_p lo_n clk_ref en det_en code4 code3 code2 code1 code0 comp  osc_analog

* frequency counting and fine tuning
* Both sit on the macro's tank pins until they are drawn into it.
XPRE    tank_p   tank_n   count_en window   div      state2   state1   state0
+       vddh     vss      osc_prescaler
XFINE   tank_p   tank_n   fn5 fn4 fn3 fn2 fn1 fn0  vdd  vss  osc_fine_bank

* calibration logic
XCTL    clk_ref  rst_n    en       pd       comp     code4 code3 code2 code1 code0 det_en
+       tail4 tail3 tail2 tail1 tail0 cal_done
+       fll_en track target11 target10 target9 target8 target7 target6 target5 target4
+       target3 target2 target1 target0 bank4 bank3 bank2 bank1 bank0
+       div state2 state1 state0 bk4 bk3 bk2 bk1 bk0
+       fn5 fn4 fn3 fn2 fn1 fn0 count_en window locked
+       bank_out4 bank_out3 bank_out2 bank_out1 bank_out0
+       fine_out5 fine_out4 fine_out3 fine_out2 fine_out1 fine_out0 vddh vss  osc_control

.ends osc_top
