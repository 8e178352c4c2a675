* whole oscillator from reset through calibration, disable and wake-up
* ----------------------------------------------------------------------------
* whole.sp    osc_top from reset to a settled LO window
* ----------------------------------------------------------------------------
.include $ROOT/ip/osc_inductor.spice
.include $ROOT/ip/osc_control.spice
.include $ROOT/ip/osc_prescaler.spice
.include $ROOT/ip/osc_fine_bank.spice
.include $ROOT/ip/osc_top.spice

* The bank code comes from the model's frequency part, run first by
* benches/whole.py at the same corner and sample.

* Timeline. Reset and enable end in low phases of the clock, whose edges
* rise at 25 ns + k x 50 ns. The first trial waits four edges for the bias,
* the search lowers det_en near 1.03 us (1.18 us with the code 0 trial),
* and the amplitude before the disable is read over the 60 ns before toff.
* The tank rings down in a few ns, so 30 ns off is a cold start. After the
* wake-up nbias recovers with a time constant near 50 ns and the amplitude
* overshoots by about 18 %, so the final figures are read over the last
* 100 ns, 220 to 320 ns after ton.
.param treset    = 10n
.param tenable   = 20n
.param toff      = 1.25u
.param ton       = 1.28u
.param cload     = 50f
.param rsource   = 100
.param tedge     = 1n

* With cold = 1 the IP leaves power-down at the reset release, with nbias
* at 0 V, and the run ends once the search has ended.
.csparam tstop   = {cold ? 1.06u : 1.60u}

* supplies
VDD      vdd      0        {vdd}
VDDH     vddh     0        {vddh}

* bias block, whose own branch the power does not count
.include $ROOT/benches/bias_block.inc

* reference clock, 20 MHz
VCLK     clk_s    0        pulse(0 {vddh} 25n {tedge} {tedge} {25n-tedge} 50n)
RCLK     clk_s    clk_ref  {rsource}

* reset, power-down and enable
VPD      pd       0        pwl(0 {vddh*cold} {treset} {vddh*cold} {treset+tedge} 0)
VRST     rst_s    0        pwl(0 0 {treset} 0 {treset+tedge} {vddh})
RRST     rst_s    rst_n    {rsource}
VEN      en_s     0        pwl(0 0 {tenable} 0 {tenable+tedge} {vddh} {toff} {vddh} {toff+tedge} 0
+                          {ton} 0 {ton+tedge} {vddh})
REN      en_s     en       {rsource}

* bank pins
VB4      b4_s     0        {vddh*floor(bank/16)}
VB3      b3_s     0        {vddh*(floor(bank/8)-2*floor(bank/16))}
VB2      b2_s     0        {vddh*(floor(bank/4)-2*floor(bank/8))}
VB1      b1_s     0        {vddh*(floor(bank/2)-2*floor(bank/4))}
VB0      b0_s     0        {vddh*(bank-2*floor(bank/2))}
RB4      b4_s     bank4    {rsource}
RB3      b3_s     bank3    {rsource}
RB2      b2_s     bank2    {rsource}
RB1      b1_s     bank1    {rsource}
RB0      b0_s     bank0    {rsource}

* device under test
* fll_en, track and target low: the bank pins set the code
XTOP     vdd vddh 0 iref pd clk_ref rst_n en bank4 bank3 bank2 bank1 bank0
+        lo_p lo_n tail4 tail3 tail2 tail1 tail0 cal_done
+        0 0 0 0 0 0 0 0 0 0 0 0 0 0 locked bank_out4 bank_out3 bank_out2 bank_out1 bank_out0
+        fine_out5 fine_out4 fine_out3 fine_out2 fine_out1 fine_out0  osc_top

* output loads
CLP      lo_p     0        {cload}
CLN      lo_n     0        {cload}
CT4      tail4    0        {cload}
CT3      tail3    0        {cload}
CT2      tail2    0        {cload}
CT1      tail1    0        {cload}
CT0      tail0    0        {cload}
CCD      cal_done 0        {cload}

* tank noise floor, seeded
* 4kT/2Rp = 8.7e-24 A2/Hz across the tank at f0, for 2Rp near 1.9 kOhm.
* Samples of variance s2 held for T have the one-sided density
* 2 s2 T sinc2(f T); T = 1 ns puts f0 near the first side lobe, sinc2(1.5)
* = 0.045, so s = sqrt(8.7e-24 / (2 x 1e-9 x 0.045)) = 0.31 uA, within
* -14 % and +5 % of it over the tank's band of f0/Q. Each sample is a
* breakpoint: 1 ns samples leave the time step at its 20 ps limit, where
* 200 ps samples held it near 15 ps.
INOISE   xtop.tank_p xtop.tank_n  dc 0 trrandom(2 1n 0 0.31u 0)

* 1 mV differential imbalance at each rising en
* 0.56 fC on the 563 fF differential tank, in 20 ps
IKICK    xtop.tank_n xtop.tank_p  pwl(0 0 {tenable} 0 {tenable+5p} 28u {tenable+25p} 28u {tenable+30p} 0
+                          {ton} 0 {ton+5p} 28u {ton+25p} 28u {ton+30p} 0)

* abstol 0.1 nA and vntol 10 uV against the defaults of 1 pA and 1 uV: on
* the decks of the CI run of revision 9ba9dbc at tt the deck took 654 s of
* CPU with the other cores busy, against 781 s alone on an idle core, and
* amplitude, LO, power, start-up, settle and code moved by at most 0.15 mV,
* 0.1 uW and 0 (design failure 41).
.options method=trap reltol=1e-3 maxstep=20p abstol=1e-10 vntol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xtop.tank_p) v(xtop.tank_n) v(lo_p) v(lo_n) v(clk_ref) v(rst_n) v(en)
+ v(tail4) v(tail3) v(tail2) v(tail1) v(tail0) v(cal_done) v(vdd) v(vddh) i(VDD) i(VDDH)
+ v(iref) i(VIREF) i(VBGS)
tran 20p $&tstop
let tank = v(xtop.tank_p) - v(xtop.tank_n)
let lo = v(lo_p) - v(lo_n)
let idd = -i(VDD)
let iddh = -i(VDDH)
let iref_in = i(VIREF)
let iref_own = 0.1 * i(VBGS)
wrdata whole.txt tank lo v(clk_ref) v(rst_n) v(en) v(tail4) v(tail3) v(tail2) v(tail1) v(tail0)
+ v(cal_done) v(vdd) v(vddh) idd iddh v(iref) iref_in iref_own
.endc
.end
