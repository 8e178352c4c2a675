* tank resonance at every bank code, with the biased core and its loads
* ----------------------------------------------------------------------------
* tuning.sp    bank code nearest 1500 MHz and its half step
* ----------------------------------------------------------------------------
.include $ROOT/ip/osc_inductor.spice

.param bank = 0
.param code = 14

* ----------------------------------------------------------------------------
* Supplies, bias block and codes
* ----------------------------------------------------------------------------
VDD      vdd      0        {vdd}
VDDH     vddh     0        {vddh}
.include $ROOT/benches/bias_block.inc
VPD      pd       0        0
VEN      en       0        {vddh}
VDET     det_en   0        0
VCLK     clk_ref  0        0
VS4      code4    0        {vddh*floor(code/16)}
VS3      code3    0        {vddh*(floor(code/8)-2*floor(code/16))}
VS2      code2    0        {vddh*(floor(code/4)-2*floor(code/8))}
VS1      code1    0        {vddh*(floor(code/2)-2*floor(code/4))}
VS0      code0    0        {vddh*(code-2*floor(code/2))}
VB4      bank4    0        {vddh*floor(bank/16)}
VB3      bank3    0        {vddh*(floor(bank/8)-2*floor(bank/16))}
VB2      bank2    0        {vddh*(floor(bank/4)-2*floor(bank/8))}
VB1      bank1    0        {vddh*(floor(bank/2)-2*floor(bank/4))}
VB0      bank0    0        {vddh*(bank-2*floor(bank/2))}

* ----------------------------------------------------------------------------
* Macro and inductors, det_en low after calibration
* ----------------------------------------------------------------------------
XLP      vdd      tank_p   0        osc_inductor
XLN      vdd      tank_n   0        osc_inductor
XANA     vdd vddh 0 iref pd tank_p tank_n bank4 bank3 bank2 bank1 bank0
+        lo_p lo_n clk_ref en det_en code4 code3 code2 code1 code0 comp  osc_analog

* fine bank at code 32 and prescaler off, as with fll_en low
.param trim_fine  = 32
.param trim_count = 0
.include $ROOT/benches/tank_trim.inc

CLP      lo_p     0        50f
CLN      lo_n     0        50f
CCMP     comp     0        5f
IDRIVE   tank_p   tank_n   dc 0 ac 1
IKICK    tank_n   tank_p   pwl(0 0 1n 0 1.005n 28u 1.025n 28u 1.03n 0)

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(tank_p) v(tank_n)

* ----------------------------------------------------------------------------
* Oscillation against small-signal resonance at code 16
* ----------------------------------------------------------------------------
* The pair's small-signal capacitance at its bias is larger than its mean
* over a large swing, so the small-signal resonance lies near 5 % below the
* oscillation. One transient at code 16 gives the ratio, applied to all
* codes; the ratio moves by less than 0.1 % over the bank, because the
* bank changes the tank's capacitance by under a third.
alterparam bank = 16
reset
tran 20p 150n
let diff = v(tank_p) - v(tank_n)
meas tran first when diff=0 rise=60 > /dev/null
meas tran last when diff=0 rise=200 > /dev/null
let oscillation = 140 / (last - first)
set oscillation_text = "$&oscillation"
destroy all
setplot const
let oscillation = $oscillation_text

* ----------------------------------------------------------------------------
* Resonance per code
* ----------------------------------------------------------------------------
* The susceptance of the whole tank is taken at 1.49 and 1.51 GHz and its
* zero found between them by a straight line; it stays within 0.01 % of
* the zero at the ends of the bank.
let resonance = vector(32)
let index = 0
while index < 32
  alterparam bank = $&index
  reset
  ac lin 3 1.49e9 1.51e9
  let impedance = v(tank_p) - v(tank_n)
  let susceptance = -imag(impedance) / (real(impedance)^2 + imag(impedance)^2)
  let low_b = susceptance[0]
  let high_b = susceptance[length(susceptance) - 1]
  let zero = 1.49e9 + 0.02e9 * low_b / (low_b - high_b)
  set zero_text = "$&zero"
  destroy all
  setplot const
  let resonance[index] = $zero_text / 1e6
  let index = index + 1
end
let ratio = oscillation / 1e6 / resonance[16]
let resonance = resonance * ratio

* nearest code and the half step around it
let error = abs(resonance - 1500)
let best = 0
let index = 1
while index < 32
  if error[index] < error[best]
    let best = index
  end
  let index = index + 1
end
let lower = best - 1
let upper = best + 1
if best = 0
  let lower = 0
end
if best = 31
  let upper = 31
end
let step_mhz = max(resonance[lower] - resonance[best], resonance[best] - resonance[upper])
let freq = resonance[best]
let reach = error[best] / (step_mhz / 2)
let top = resonance[0]
let bottom = resonance[31]
echo "large_signal_ratio = $&ratio"
echo "bank_code = $&best"
echo "freq_mhz = $&freq"
echo "step_mhz = $&step_mhz"
echo "error_over_half_step = $&reach"
echo "code0_mhz = $&top"
echo "code31_mhz = $&bottom"
.endc
.end
