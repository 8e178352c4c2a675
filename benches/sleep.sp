supply current of the oscillator IP in power-down and standby
* ----------------------------------------------------------------------------
* sleep.sp    osc_top current in power-down and standby
* ----------------------------------------------------------------------------
.include $ROOT/ip/osc_inductor.spice
.include $ROOT/ip/osc_control.spice
.include $ROOT/ip/osc_prescaler.spice
.include $ROOT/ip/osc_fine_bank.spice
.include $ROOT/ip/osc_top.spice

* ----------------------------------------------------------------------------
* Supplies and bias block
* ----------------------------------------------------------------------------
* The bias block has a supply of its own, so that VDDH carries the IP's
* current alone and VIREF what the IP draws from the iref pin.
VDD      vdd      0        {vdd}
VDDH     vddh     0        {vddh}
VBIAS    vbias    0        {vddh}

* 0.6 V across rsil, copied at a tenth by a PMOS mirror
VBG      bg       0        0.6
XRBG     bg       bgs      0        rsil          w=0.5u   l=428u
VBGS     bgs      0        0
FREF     pgate    0        VBGS     0.1
XMPD     pgate    pgate    vbias    vbias  sg13_lv_pmos  w=20u  l=2u  ng=2
XMPO     iref_s   pgate    vbias    vbias  sg13_lv_pmos  w=20u  l=2u  ng=2
VIREF    iref_s   iref     0

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------
* Reset released at 10 ns in power-down; clk_ref held low up to 400 ns and
* at 20 MHz up to 800 ns; then standby, pd and en low with clk_ref held
* low, where iref and nbias settle within 300 ns. One run serves all three,
* because the logic's co-simulation is not loaded again by a second run.
VRST     rst_n    0        pwl(0 0 10n 0 11n {vddh})
VPD      pd       0        pwl(0 {vddh} 800n {vddh} 801n 0)
VEN      en       0        pwl(0 {vddh} 800n {vddh} 801n 0)
VCLKRAW  clk_raw  0        pulse(0 {vddh} 425n 1n 1n 24n 50n)
BCLK     clk_ref  0        v = (time < 800n) ? v(clk_raw) : 0
VB4      bank4    0        {vddh}
VB3      bank3    0        0
VB2      bank2    0        0
VB1      bank1    0        0
VB0      bank0    0        0

* fll_en, track and target low: the bank pins set the code
XTOP     vdd vddh 0 iref pd clk_ref rst_n en bank4 bank3 bank2 bank1 bank0
+        lo_p lo_n tail4 tail3 tail2 tail1 tail0 cal_done
+        0 0 0 0 0 0 0 0 0 0 0 0 0 0 locked bank_out4 bank_out3 bank_out2 bank_out1 bank_out0
+        fine_out5 fine_out4 fine_out3 fine_out2 fine_out1 fine_out0  osc_top
CLP      lo_p     0        50f
CLN      lo_n     0        50f

.options method=gear reltol=1e-3 abstol=1e-13
.control
set num_threads=1
save i(VDD) i(VDDH) i(VIREF)
tran 100p 1400n
let total = -i(VDD) - i(VDDH) + i(VIREF)
meas tran held_a avg total from=200n to=400n
meas tran running_a avg total from=600n to=800n
meas tran standby_a avg total from=1200n to=1400n
let held_na = held_a * 1e9
let running_na = running_a * 1e9
let standby_ua = standby_a * 1e6
echo "current_na = $&held_na"
echo "current_clock_na = $&running_na"
echo "standby_ua = $&standby_ua"
.endc
.end
