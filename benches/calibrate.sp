* oscillator IP from reset through the amplitude and bank searches
* ----------------------------------------------------------------------------
* calibrate.sp    osc_top with fll_en high, target 2400
* ----------------------------------------------------------------------------
.include $ROOT/ip/osc_inductor.spice
.include $ROOT/ip/osc_control.spice
.include $ROOT/ip/osc_prescaler.spice
.include $ROOT/ip/osc_fine_bank.spice
.include $ROOT/ip/osc_top.spice

* The bench gives preset (the bank pins) and tstop. The bank search ends
* about 80 reference periods after the reset release, when det_en rises for
* the second amplitude search.
.param rsource = 100
.param tedge   = 1n
.csparam tstop = {tstop}

* supplies and bias block
VDD      vdd      0        {vdd}
VDDH     vddh     0        {vddh}
.include $ROOT/benches/bias_block.inc

* reference clock, 20 MHz, reset and enable
VCLK     clk_s    0        pulse(0 {vddh} 25n {tedge} {tedge} {25n-tedge} 50n)
RCLK     clk_s    clk_ref  {rsource}
VRST     rst_s    0        pwl(0 0 10n 0 11n {vddh})
RRST     rst_s    rst_n    {rsource}
VEN      en       0        pwl(0 0 20n 0 21n {vddh})
VPD      pd       0        0
VHIGH    high     0        {vddh}

* bank preset
VB4      bank4    0        {vddh*floor(preset/16)}
VB3      bank3    0        {vddh*(floor(preset/8)-2*floor(preset/16))}
VB2      bank2    0        {vddh*(floor(preset/4)-2*floor(preset/8))}
VB1      bank1    0        {vddh*(floor(preset/2)-2*floor(preset/4))}
VB0      bank0    0        {vddh*(preset-2*floor(preset/2))}

* fll_en high, track low, target 2400 (1001 0110 0000)
XTOP     vdd vddh 0 iref pd clk_ref rst_n en bank4 bank3 bank2 bank1 bank0
+        lo_p lo_n tail4 tail3 tail2 tail1 tail0 cal_done
+        high 0 high 0 0 high 0 high high 0 0 0 0 0
+        locked bank_out4 bank_out3 bank_out2 bank_out1 bank_out0
+        fine_out5 fine_out4 fine_out3 fine_out2 fine_out1 fine_out0  osc_top
CLP      lo_p     0        50f
CLN      lo_n     0        50f

* 1 mV differential imbalance at the rising en
IKICK    xtop.tank_n xtop.tank_p  pwl(0 0 20n 0 20.005n 28u 20.025n 28u 20.03n 0)

* Every run that counts takes a step of at most 5 ps, where the tank reads
* about 0.02 % low.
.options method=trap reltol=1e-3 maxstep=5p abstol=1e-10 vntol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xtop.tank_p) v(xtop.tank_n) v(xtop.det_en) v(xtop.count_en) v(vddh)
+ v(tail4) v(tail3) v(tail2) v(tail1) v(tail0)
+ v(bank_out4) v(bank_out3) v(bank_out2) v(bank_out1) v(bank_out0)
+ v(fine_out5) v(fine_out4) v(fine_out3) v(fine_out2) v(fine_out1) v(fine_out0)
tran 5p $&tstop
let tank = v(xtop.tank_p) - v(xtop.tank_n)
wrdata calibrate.txt tank v(xtop.det_en) v(xtop.count_en) v(vddh)
+ v(tail4) v(tail3) v(tail2) v(tail1) v(tail0)
+ v(bank_out4) v(bank_out3) v(bank_out2) v(bank_out1) v(bank_out0)
+ v(fine_out5) v(fine_out4) v(fine_out3) v(fine_out2) v(fine_out1) v(fine_out0)
.endc
.end
