loop trip amplitude of the detector and comparator on a driven tank
* ----------------------------------------------------------------------------
* trip.sp    trip amplitude as the calibration loop sees it
* ----------------------------------------------------------------------------
.include $ROOT/ip/osc_inductor.spice

.param drive        = 100u       $ differential drive current, peak
.param enable       = 1          $ det_en level
.param tank_current = 93u        $ half the calibrated tail current
.param tank_cap     = 990f       $ resonates the inductors near 1.5 GHz

* ----------------------------------------------------------------------------
* Supplies and bias block
* ----------------------------------------------------------------------------
Vcore    vdd      0        {vdd}
Vhigh    vddh     0        {vddh}

* 0.6 V across rsil, copied at a tenth
VBG      bg       0        0.6
XRBG     bg       bgs      0        rsil     w=0.5u   l=428u
VBGS     bgs      0        0
FREF     vddh     iref     VBGS     0.1
RREF     vddh     iref     10meg

* tail DAC for nbias, tail held at the core's common source
XDAC     tail     iref     nbias    0 0 0 0 0 vddh 0  osc_tail_dac
Vtail    tail     0        0.35

* ----------------------------------------------------------------------------
* Tank
* ----------------------------------------------------------------------------
* A sine current into the loaded tank stands for the pair, so the detector's
* peak currents load the tank as they do in the loop.
XLP      vdd      tank_p   0        osc_inductor
XLN      vdd      tank_n   0        osc_inductor
CTP      tank_p   0        {tank_cap}
CTN      tank_n   0        {tank_cap}
ITP      tank_p   0        {tank_current}
ITN      tank_n   0        {tank_current}
BDRIVE   tank_p   tank_n   I = {drive} * sin(2 * pi * 1.5g * time)
IPROBE   tank_p   tank_n   dc 0 ac 1

* ----------------------------------------------------------------------------
* Detector enable and gated comparator clock
* ----------------------------------------------------------------------------
Venable  enable_s 0        {enable*vddh}
Renable  enable_s enable_in 100
Xenable  det_en   enable_in vddh    0        sg13g2_buf_1
Vclock   clock_s  0        pulse(0 {vddh} 18n 1n 1n 24n 50n)
Rclock   clock_s  clk_ref  100
Xgate    clk_comp clk_ref  det_en   vddh     0        sg13g2_lgcp_1

* ----------------------------------------------------------------------------
* Detector, comparator and the logic's input buffer
* ----------------------------------------------------------------------------
Xdetector tank_p tank_n vdd det ref det_en nbias vddh 0  osc_peak_detector
Xcompare det ref clk_comp comp vddh 0  osc_comparator
Xcomp_in comp_cell comp    vddh     0        sg13g2_buf_1
CWD      det      0        10f      $ route to the comparator, estimate
CWR      ref      0        10f

* Trapezoidal steps of 40 ps keep the tank's amplitude, where Gear at 40 ps
* damped it and read the trip 2.7 mV low. At tt the trip read 187.9, 188.3
* and 188.7 mV at 40, 20 and 10 ps, within the search's resolution.
.options method=trap reltol=1e-4

.control
set num_threads=1
save v(tank_p) v(tank_n) v(det) v(ref) v(comp) v(vddh) v(vdd) v(xdetector.threshold)

* ----------------------------------------------------------------------------
* Bracket from the small-signal tank
* ----------------------------------------------------------------------------
* The bracket is centred on 0.1875 V over the tank's small-signal impedance,
* which gave 174.6 mV at each corner with a scale of 0.93, so the detector's
* peak currents hardly bend the tank's response. The bracket of +-18 %
* holds more than 3 sigma of the trip at every corner, and six bisections
* leave about 1 mV between its ends.
ac lin 1 1.5g 1.5g
let impedance = abs(v(tank_p) - v(tank_n))
set impedance_text = "$&impedance"
destroy all
setplot const
let centre = 0.1875 / $impedance_text
let low = centre * 0.82
let high = centre * 1.18
let bracket_low = low
let bracket_high = high

* ----------------------------------------------------------------------------
* Bisection on the drive
* ----------------------------------------------------------------------------
* The decision falls at the gated edge at 18 ns, after the tank has settled
* for eight envelope time constants. det is still settling there, by about
* 0.5 mV/ns of det - ref at tt, so the edge stays where the trip was
* centred. A trial first runs 10 ns into the clock's high phase. When one
* of the StrongARM's output inverters is low by then, the latch has
* resolved and comp is read there. Otherwise the trial runs again to the
* clock's fall at 43.5 ns, the end of the decision window, and comp is read
* as the clock falls. The hold latch's keeping of the decision until the
* logic reads it, at the next rising edge, is judged by the comparator
* bench.
let amp_low = 0
let amp_high = 0
let error_low = 0
let error_high = 0
let trial = 0
let reruns = 0
while trial < 6
  let value = (low + high) / 2
  alterparam drive = $&value
  reset
  tran 40p 28n 0 40p
  let diff = v(tank_p) - v(tank_n)
  meas tran diff_pp pp diff from=9n to=18n > /dev/null
  let gap = v(det) - v(ref)
  meas tran gap_mean avg gap from=12n to=17.8n > /dev/null
  meas tran rail find v(vddh) at=1n > /dev/null
  meas tran threshold avg v(xdetector.threshold) from=12n to=17.8n > /dev/null
  meas tran core avg v(vdd) from=12n to=17.8n > /dev/null
  meas tran set_level find v(xcompare.set_b) at=27.9n > /dev/null
  meas tran reset_level find v(xcompare.reset_b) at=27.9n > /dev/null
  meas tran level find v(comp) at=27.9n > /dev/null
  let resolved = (set_level lt rail / 10) | (reset_level lt rail / 10)
  set amp_text = "$&diff_pp"
  set level_text = "$&level"
  set rail_text = "$&rail"
  set gap_text = "$&gap_mean"
  set threshold_text = "$&threshold"
  set core_text = "$&core"
  set rerun_text = 0
  if not resolved
    reset
    tran 40p 44n 0 40p
    let half = $rail_text / 2
    meas tran level find v(comp) when v(clk_ref)=half fall=1 > /dev/null
    set level_text = "$&level"
    set rerun_text = 1
  end
  destroy all
  setplot const
  let amplitude = $amp_text / 2
  let above = $level_text gt $rail_text / 2
  let gap = $gap_text
  let threshold_mv = ($threshold_text - $core_text) * 1000
  let reruns = reruns + $rerun_text
  echo "trial $&trial drive $&value amplitude $&amplitude above $&above"
  if above
    let high = value
    let amp_high = amplitude
    let error_high = gap
  else
    let low = value
    let amp_low = amplitude
    let error_low = gap
  end
  let trial = trial + 1
end

* A bracket end that was never crossed leaves its amplitude at zero, and the
* trip then reads far outside every window.
let trip = (amp_low + amp_high) / 2 * 1000
let offset = (error_low + error_high) / 2 * 1000
let position = ((low + high) / 2 - bracket_low) / (bracket_high - bracket_low)

* ----------------------------------------------------------------------------
* Amplitude rise when det_en falls
* ----------------------------------------------------------------------------
let value = (low + high) / 2
alterparam drive = $&value
alterparam enable = 0
reset
tran 40p 24n 0 40p
let diff = v(tank_p) - v(tank_n)
meas tran diff_pp pp diff from=9n to=18n > /dev/null
set amp_text = "$&diff_pp"
destroy all
setplot const
let unloaded = $amp_text / 2 * 1000
let unload = (unloaded / trip - 1) * 100

echo "trip_mv = $&trip"
echo "unload_pct = $&unload"
echo "offset_at_trip_mv = $&offset"
echo "threshold_mv = $&threshold_mv"
echo "bracket_position = $&position"
echo "trials_rerun = $&reruns"
.endc
.end
