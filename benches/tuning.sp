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
VBG      bg       0        0.6
XRBG     bg       bgs      0        rsil     w=0.5u   l=428u
VBGS     bgs      0        0
FREF     vddh     iref     VBGS     0.1
RREF     vddh     iref     10meg
VS4      s4       0        {vddh*floor(code/16)}
VS3      s3       0        {vddh*(floor(code/8)-2*floor(code/16))}
VS2      s2       0        {vddh*(floor(code/4)-2*floor(code/8))}
VS1      s1       0        {vddh*(floor(code/2)-2*floor(code/4))}
VS0      s0       0        {vddh*(code-2*floor(code/2))}
VB4      b4       0        {vddh*floor(bank/16)}
VB3      b3       0        {vddh*(floor(bank/8)-2*floor(bank/16))}
VB2      b2       0        {vddh*(floor(bank/4)-2*floor(bank/8))}
VB1      b1       0        {vddh*(floor(bank/2)-2*floor(bank/4))}
VB0      b0       0        {vddh*(bank-2*floor(bank/2))}

* ----------------------------------------------------------------------------
* Tank as in osc_top, det_en low after calibration
* ----------------------------------------------------------------------------
XLP      vdd      tank_p   0        osc_inductor
XLN      vdd      tank_n   0        osc_inductor
XCORE    tank_p   tank_n   tail     0        osc_core
XBANK    tank_p   tank_n   b4 b3 b2 b1 b0 vdd 0  osc_cap_bank
XDAC     tail     iref     nbias    s4 s3 s2 s1 s0 vddh 0  osc_tail_dac
XBUF     tank_p   tank_n   lo_p     lo_n     nbias    vddh     vddh  0  osc_buffer
CLP      lo_p     0        50f
CLN      lo_n     0        50f
Xdetector tank_p tank_n vdd det ref 0 nbias vddh 0  osc_peak_detector
Xcompare det ref 0 comp vddh 0  osc_comparator
CWP      tank_p   0        20f      $ wiring between blocks, as in osc_top
CWN      tank_n   0        20f
CWT      tail     0        10f
CWD      det      0        10f
CWR      ref      0        10f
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
