* fine varactor bank capacitance per code at 1.5 GHz
* ----------------------------------------------------------------------------
* fine_bank.sp    tank-side capacitance and Q of the fine bank per code
* ----------------------------------------------------------------------------
.include $ROOT/ip/osc_fine_bank.spice

.param code = 0
.param freq = 1.5e9

* fine pins as logic levels
VF5      f5       0        {vddh*floor(code/32)}
VF4      f4       0        {vddh*(floor(code/16)-2*floor(code/32))}
VF3      f3       0        {vddh*(floor(code/8)-2*floor(code/16))}
VF2      f2       0        {vddh*(floor(code/4)-2*floor(code/8))}
VF1      f1       0        {vddh*(floor(code/2)-2*floor(code/4))}
VF0      f0       0        {vddh*(code-2*floor(code/2))}
VDD      vdd      0        {vdd}

* tank nodes at vdd, differential drive
* The transient swings each side by 100 mV around vdd.
VP       tp       0        dc {vdd} ac 0.5 0   sin({vdd} 0.1 {freq} 0 0 0)
VN       tn       0        dc {vdd} ac 0.5 180 sin({vdd} 0.1 {freq} 0 0 180)
XFINE    tp       tn       f5 f4 f3 f2 f1 f0 vdd 0  osc_fine_bank

* fundamental of the tank_p current
* The window opens after one period and the run ends two periods later, so
* the integrals hold whole periods.
VW       window   0        pulse(0 1 {1/freq} 1f 1f 1)
BQ       0        quad     i = v(window)*(-i(VP))*cos(2*pi*freq*time)
CQ       quad     0        1
RQ       quad     0        1e15
BI       0        inph     i = v(window)*(-i(VP))*sin(2*pi*freq*time)
CI       inph     0        1
RI       inph     0        1e15

.save i(VP) v(quad) v(inph)

.control
set num_threads=1
let side = vector(64)
let quality = vector(64)
let large = vector(64)
let large_quality = vector(64)
let index = 0

* small-signal point and large-signal fundamental for every code
while index < 64
  alterparam code = $&index
  reset
  ac lin 1 1.5e9 1.5e9
  let y = -i(VP)
  let side[index] = 2*imag(y)/(2*pi*1.5e9)*1e15
  let quality[index] = imag(y)/real(y)
  * a 2.5 ps step moved the large-signal figures by under 0.01 fF at tt
  tran 5p 2n 0 5p
  let last = length(v(quad))-1
  let large[index] = v(quad)[last]/(2*pi*0.1)*1e15
  let large_quality[index] = v(quad)[last]/v(inph)[last]
  let index = index + 1
end

* steps, range and Q
* Frequencies are read against 1126 fF a side at 1.5 GHz.
let steps = vector(63)
let large_steps = vector(63)
let index = 0
while index < 63
  let steps[index] = side[index+1]-side[index]
  let large_steps[index] = large[index+1]-large[index]
  let index = index + 1
end
let mhz = 1500/(2*1126)
let c0 = side[0]
let c63 = side[63]
let stepmax = vecmax(steps)
let stepmin = vecmin(steps)
let fmax = stepmax*mhz
let fmin = stepmin*mhz
let span = (c63-c0)*mhz
let qmin = vecmin(quality)
let l0 = large[0]
let l63 = large[63]
let lfmax = vecmax(large_steps)*mhz
let lfmin = vecmin(large_steps)*mhz
let lspan = (l63-l0)*mhz
let ldev = vecmax(abs(large-side))
let lqmin = vecmin(large_quality)
echo "c_code0_ff = $&c0"
echo "c_code63_ff = $&c63"
echo "lsb_ff_max = $&stepmax"
echo "lsb_ff_min = $&stepmin"
echo "lsb_mhz_max = $&fmax"
echo "lsb_mhz_min = $&fmin"
echo "range_mhz = $&span"
echo "q_min = $&qmin"
echo "c_code0_large_ff = $&l0"
echo "c_code63_large_ff = $&l63"
echo "lsb_mhz_max_large = $&lfmax"
echo "lsb_mhz_min_large = $&lfmin"
echo "range_mhz_large = $&lspan"
echo "large_minus_small_ff_max = $&ldev"
echo "q_min_large = $&lqmin"
.endc
.end
