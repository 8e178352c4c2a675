osc_control search from reset, late enable, enable glitch, stopped clock
* ----------------------------------------------------------------------------
* control.sp    osc_control testbench with a stand-in comparator
* ----------------------------------------------------------------------------
.include $ROOT/ip/osc_control.spice

.param vddh        = 1.2
.param period      = 50n
.param target_code = 10

* ----------------------------------------------------------------------------
* Stimulus times
* ----------------------------------------------------------------------------
* Clock edges rise at 25n + k*period, so every time below sits in a low phase.
.param release_a = 205n    drop_a    = 1905n
.param reset_b   = 2005n   release_b = 2205n enable_b = 3005n
.param reset_c   = 4705n   release_c = 4905n glitch_c = 5135n    glitch_end_c = 5165n
.param reset_d   = 6805n   release_d = 7005n stop_d   = 7355n    drop_d  = 7500n
.param raise_d   = 7700n   resume_d  = 7805n stop_time = 9500n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vvddh      vddh        0       {vddh}
Vvss       vss         0       0

* ----------------------------------------------------------------------------
* Clock, reset and enable
* ----------------------------------------------------------------------------
Vclk_raw   clk_raw     0       pulse(0 {vddh} 25n 1n 1n 24n {period})
Vclk_run   clk_run     0       pwl(0 1 {stop_d} 1 {stop_d+1n} 0 {resume_d} 0 {resume_d+1n} 1)
Bclk       clk_drive   0       v = v(clk_raw)*v(clk_run)
Rclk       clk_drive   clk_ref 100

Vrst       rst_drive   0       pwl(0 0
+          {release_a} 0 {release_a+1n} {vddh}
+          {reset_b}   {vddh} {reset_b+1n} 0   {release_b} 0 {release_b+1n} {vddh}
+          {reset_c}   {vddh} {reset_c+1n} 0   {release_c} 0 {release_c+1n} {vddh}
+          {reset_d}   {vddh} {reset_d+1n} 0   {release_d} 0 {release_d+1n} {vddh})
Rrst       rst_drive   rst_n   1k

Ven        en_drive    0       pwl(0 {vddh}
+          {drop_a}       {vddh} {drop_a+1n}       0   {enable_b} 0 {enable_b+1n} {vddh}
+          {glitch_c}     {vddh} {glitch_c+1n}     0
+          {glitch_end_c} 0      {glitch_end_c+1n} {vddh}
+          {drop_d}       {vddh} {drop_d+1n}       0
+          {raise_d}      0      {raise_d+1n}      {vddh})
Ren        en_drive    en      1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
* The frequency calibration is off, its inputs are tied low and its
* outputs left open.
Vpd        pd          0       0
Xdut       clk_ref rst_n en pd comp code4 code3 code2 code1 code0 det_en
+          tail4 tail3 tail2 tail1 tail0 cal_done
+          vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+          vss vss vss vss vss vss vss vss vss
+          bank4 bank3 bank2 bank1 bank0 fine5 fine4 fine3 fine2 fine1 fine0
+          count_en window locked bank_out4 bank_out3 bank_out2 bank_out1 bank_out0
+          fine_out5 fine_out4 fine_out3 fine_out2 fine_out1 fine_out0 vddh vss  osc_control

* ----------------------------------------------------------------------------
* Kit cells of the analog macro at the logic's edge
* ----------------------------------------------------------------------------
Xen_in     en_cell     en          vddh vss  sg13g2_buf_1
Xsw4       sw4         code4       en_cell  vddh vss  sg13g2_and2_1
Xsw3       sw3         code3       en_cell  vddh vss  sg13g2_and2_1
Xsw2       sw2         code2       en_cell  vddh vss  sg13g2_and2_1
Xsw1       sw1         code1       en_cell  vddh vss  sg13g2_and2_1
Xsw0       sw0         code0       en_cell  vddh vss  sg13g2_and2_1
Xsw_base   sw_base     en_cell     vddh vss  sg13g2_buf_1
Xcomp_cg   clk_comp    clk_ref     det_en      vddh vss  sg13g2_lgcp_1

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
Csw4       sw4         0       20f     $ tail DAC switch gate
Csw3       sw3         0       20f
Csw2       sw2         0       20f
Csw1       sw1         0       20f
Csw0       sw0         0       20f
Csw_base   sw_base     0       20f
Cdet_en    det_en      0       20f     $ detector enable, estimate
Cclk_comp  clk_comp    0       20f     $ comparator clock, estimate
Ctail4     tail4       0       50f     $ read-back pin
Ctail3     tail3       0       50f
Ctail2     tail2       0       50f
Ctail1     tail1       0       50f
Ctail0     tail0       0       50f
Ccal_done  cal_done    0       50f

* ----------------------------------------------------------------------------
* Stand-in comparator
* ----------------------------------------------------------------------------
* The code is read from the switch gates, so it is 0 whenever en is low.
* A master and a slave hold make the decision change only at a rising
* clk_comp edge, and the 2 ns RC stands for the decision time of the latch.
Bwant      want        0       v = (16*u(v(sw4)-{vddh/2}) + 8*u(v(sw3)-{vddh/2})
+          + 4*u(v(sw2)-{vddh/2}) + 2*u(v(sw1)-{vddh/2}) + u(v(sw0)-{vddh/2})
+          >= {target_code}) ? {vddh} : 0
Smaster    want        master  vddh    clk_comp  hold_switch
Cmaster    master      0       100f
Sslave     master      slave   clk_comp 0        hold_switch
Cslave     slave       0       100f
Rslave     slave       0       1g      $ keeps the hold defined at the operating point
Rdecide    slave       decided 20k
Cdecide    decided     0       100f
Xcomp_out  comp        decided vddh vss  sg13g2_buf_1
Ccomp      comp        0       5f      $ wire and input, estimate
.model hold_switch sw vt={vddh/2} vh=0 ron=1k roff=1e12

* ----------------------------------------------------------------------------
* Run and checks
* ----------------------------------------------------------------------------
.option method=gear reltol=1e-4
.tran 100p {stop_time}

.control
save vddh clk_ref rst_n en det_en cal_done tail4 tail3 tail2 tail1 tail0 sw3 comp
run
let vth = 0.5*v(vddh)[0]
let period = 50e-9

* codes and flags at each check, kept out of the log so that only the
* figures below are printed
meas tran t4a find v(tail4) at=1900n > /dev/null
meas tran t3a find v(tail3) at=1900n > /dev/null
meas tran t2a find v(tail2) at=1900n > /dev/null
meas tran t1a find v(tail1) at=1900n > /dev/null
meas tran t0a find v(tail0) at=1900n > /dev/null
meas tran done_a find v(cal_done) at=1900n > /dev/null
meas tran t4h find v(tail4) at=1950n > /dev/null
meas tran t3h find v(tail3) at=1950n > /dev/null
meas tran t1h find v(tail1) at=1950n > /dev/null
meas tran done_h find v(cal_done) at=1950n > /dev/null
meas tran sw_h find v(sw3) at=1950n > /dev/null
meas tran code_w find v(tail3) at=2950n > /dev/null
meas tran det_w find v(det_en) at=2950n > /dev/null
meas tran done_w find v(cal_done) at=2950n > /dev/null
meas tran t4b find v(tail4) at=4700n > /dev/null
meas tran t3b find v(tail3) at=4700n > /dev/null
meas tran t2b find v(tail2) at=4700n > /dev/null
meas tran t1b find v(tail1) at=4700n > /dev/null
meas tran t0b find v(tail0) at=4700n > /dev/null
meas tran done_b find v(cal_done) at=4700n > /dev/null
meas tran t4g find v(tail4) at=5170n > /dev/null
meas tran det_g find v(det_en) at=5170n > /dev/null
meas tran t4c find v(tail4) at=6800n > /dev/null
meas tran t3c find v(tail3) at=6800n > /dev/null
meas tran t2c find v(tail2) at=6800n > /dev/null
meas tran t1c find v(tail1) at=6800n > /dev/null
meas tran t0c find v(tail0) at=6800n > /dev/null
meas tran done_c find v(cal_done) at=6800n > /dev/null
meas tran t3s find v(tail3) at=7650n > /dev/null
meas tran det_s find v(det_en) at=7650n > /dev/null
meas tran t4d find v(tail4) at=9400n > /dev/null
meas tran t3d find v(tail3) at=9400n > /dev/null
meas tran t2d find v(tail2) at=9400n > /dev/null
meas tran t1d find v(tail1) at=9400n > /dev/null
meas tran t0d find v(tail0) at=9400n > /dev/null
meas tran done_d find v(cal_done) at=9400n > /dev/null

* completion times
meas tran end_a when v(cal_done)=0.6 rise=1 > /dev/null
meas tran end_b when v(cal_done)=0.6 rise=2 > /dev/null
meas tran end_c when v(cal_done)=0.6 rise=3 > /dev/null
meas tran end_d when v(cal_done)=0.6 rise=4 > /dev/null

let code_a = 16*(t4a gt vth) + 8*(t3a gt vth) + 4*(t2a gt vth) + 2*(t1a gt vth) + (t0a gt vth)
let code_b = 16*(t4b gt vth) + 8*(t3b gt vth) + 4*(t2b gt vth) + 2*(t1b gt vth) + (t0b gt vth)
let code_c = 16*(t4c gt vth) + 8*(t3c gt vth) + 4*(t2c gt vth) + 2*(t1c gt vth) + (t0c gt vth)
let code_d = 16*(t4d gt vth) + 8*(t3d gt vth) + 4*(t2d gt vth) + 2*(t1d gt vth) + (t0d gt vth)
let cycles_a = ceil((end_a - 205.5e-9)/period)
let cycles_b = ceil((end_b - 3005.5e-9)/period)
let cycles_c = ceil((end_c - 5165.5e-9)/period)
let cycles_d = ceil((end_d - 7805.5e-9)/period)

* one failure for each case whose result is wrong; a search takes at most
* 4 (bias settle, beside the 2 of the en synchroniser) + 1 + 5 x 3 + 3 (code 0
* check) + 1 = 24 cycles
let fail_a = (code_a ne 10) or (done_a lt vth) or (cycles_a gt 24)
let fail_h = (t4h gt vth) or (t3h lt vth) or (t1h lt vth) or (done_h lt vth) or (sw_h gt vth)
let fail_w = (code_w gt vth) or (det_w gt vth) or (done_w gt vth)
let fail_b = (code_b ne 10) or (done_b lt vth) or (cycles_b gt 24)
let fail_g = (t4g gt vth) or (det_g gt vth)
let fail_c = (code_c ne 10) or (done_c lt vth) or (cycles_c gt 24)
let fail_s = (t3s gt vth) or (det_s gt vth)
let fail_d = (code_d ne 10) or (done_d lt vth) or (cycles_d gt 24)
let failures = fail_a + fail_h + (fail_w or fail_b) + (fail_g or fail_c) + (fail_s or fail_d)

echo "case normal: code $&code_a in $&cycles_a cycles, held with en low: $&fail_h failed"
echo "case late en: code $&code_b in $&cycles_b cycles after en rises"
echo "case en glitch: code $&code_c in $&cycles_c cycles after the glitch"
echo "case stopped clock: code $&code_d in $&cycles_d cycles after the clock resumes"
echo "final_code = $&code_a"
echo "settle_cycles = $&cycles_a"
echo "failures = $&failures"
.endc
.end
