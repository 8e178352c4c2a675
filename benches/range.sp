tail code range: the tank below the trip at code 0 and above it at code 29
* ----------------------------------------------------------------------------
* range.sp    loop decision at both ends of the tail code range
* ----------------------------------------------------------------------------
.include $ROOT/ip/osc_inductor.spice

.param code  = 0
.param bank  = 17
.param rbit  = 100

* ----------------------------------------------------------------------------
* Supplies and bias block
* ----------------------------------------------------------------------------
VDD      vdd      0        {vdd}
VDDH     vddh     0        {vddh}
.include $ROOT/benches/bias_block.inc

* ----------------------------------------------------------------------------
* Tail and bank codes as logic levels
* ----------------------------------------------------------------------------
VS4      s4_s     0        {vddh*floor(code/16)}
VS3      s3_s     0        {vddh*(floor(code/8)-2*floor(code/16))}
VS2      s2_s     0        {vddh*(floor(code/4)-2*floor(code/8))}
VS1      s1_s     0        {vddh*(floor(code/2)-2*floor(code/4))}
VS0      s0_s     0        {vddh*(code-2*floor(code/2))}
RS4      s4_s     code4    {rbit}
RS3      s3_s     code3    {rbit}
RS2      s2_s     code2    {rbit}
RS1      s1_s     code1    {rbit}
RS0      s0_s     code0    {rbit}
VB4      b4       0        {vddh*floor(bank/16)}
VB3      b3       0        {vddh*(floor(bank/8)-2*floor(bank/16))}
VB2      b2       0        {vddh*(floor(bank/4)-2*floor(bank/8))}
VB1      b1       0        {vddh*(floor(bank/2)-2*floor(bank/4))}
VB0      b0       0        {vddh*(bank-2*floor(bank/2))}

* ----------------------------------------------------------------------------
* Macro, inductors and loads
* ----------------------------------------------------------------------------
XLP      vdd      tank_p   0        osc_inductor
XLN      vdd      tank_n   0        osc_inductor
VPD      pd       0        0
VEN      en       0        {vddh}
XANA     vdd vddh 0 iref pd tank_p tank_n b4 b3 b2 b1 b0
+        lo_p lo_n clk_ref en det_en code4 code3 code2 code1 code0 comp  osc_analog

* fine bank at code 32 and prescaler off, as with fll_en low
.param trim_fine  = 32
.param trim_count = 0
.include $ROOT/benches/tank_trim.inc

CLP      lo_p     0        50f
CLN      lo_n     0        50f

* 1 mV differential imbalance at the start
IKICK    tank_n   tank_p   pwl(0 0 1n 0 1.005n 28u 1.025n 28u 1.03n 0)

* ----------------------------------------------------------------------------
* Detector enable, clock and the logic's input buffer
* ----------------------------------------------------------------------------
Venable  enable_s 0        {vddh}
Renable  enable_s enable_in 100
Xenable  det_en   enable_in vddh    0        sg13g2_buf_1
Vclock   clock_s  0        pulse(0 {vddh} 25n 1n 1n 24n 50n)
Rclock   clock_s  clk_ref  100
Xcomp_in comp_cell comp    vddh     0        sg13g2_buf_1

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(tank_p) v(tank_n) v(comp) v(vddh)

* ----------------------------------------------------------------------------
* Both ends of the range
* ----------------------------------------------------------------------------
* The decision at the 125 ns edge comes after 120 ns of start-up, ten times
* the start-up time at the calibrated code.
foreach end 0 29
  alterparam code = $end
  reset
  tran 20p 148n
  let diff = v(tank_p) - v(tank_n)
  meas tran diff_pp pp diff from=100n to=125n > /dev/null
  meas tran level find v(comp) at=148n > /dev/null
  meas tran rail find v(vddh) at=148n > /dev/null
  set amp_text = "$&diff_pp"
  set level_text = "$&level"
  set rail_text = "$&rail"
  destroy all
  setplot const
  let amplitude = $amp_text / 2 * 1000
  let above = $level_text gt $rail_text / 2
  echo "amp_code{$end}_mv = $&amplitude"
  echo "above_code{$end} = $&above"
end
.endc
.end
