detector trip amplitude, supply current and tank load
* ----------------------------------------------------------------------------
* detector.sp    peak detector trip, current and tank load
* ----------------------------------------------------------------------------
.include $ROOT/ip/osc_peak_detector.spice

.param amplitude    = 0.19       $ differential peak
.param frequency    = 1.5e9
.param enable_start = 0          $ 1 holds det_en high from t = 0
.param tank_current = 130u       $ half the calibrated tail current

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vcore        vdd_bench  0  {vdd}
Vcore_block  vdd_block  0  {vdd}
Vhigh        vddh_bench 0  {vddh}
Vhigh_block  vddh_block 0  {vddh}

* ----------------------------------------------------------------------------
* Bias block model
* ----------------------------------------------------------------------------
Vbandgap     bandgap     0            0.6
XRbias       bandgap     bias_sense   0      rsil  w=1u  l=8570u   $ 60 kOhm of rsil
Vbias_sense  bias_sense  0            0
Firef        0           nbias        Vbias_sense  1
Rbias_out    nbias       0            10meg
XMbias_diode nbias       nbias        0      0     sg13_lv_nmos  w=4u  l=2u    ng=4

* ----------------------------------------------------------------------------
* Tank drive
* ----------------------------------------------------------------------------
* The DC level of each tank node is vdd less the inductor drop, taken through
* the inductor series resistance with its own temperature coefficient.
Rinductor_p  vdd_bench  center_p  8.6  tc1=3.9e-3
Rinductor_n  vdd_bench  center_n  8.6  tc1=3.9e-3
Itank_p      center_p   0         {tank_current}
Itank_n      center_n   0         {tank_current}
Vdrive_p     drive_p    center_p  dc 0  ac 0.5      sin(0 {amplitude/2} {frequency})
Vdrive_n     drive_n    center_n  dc 0  ac 0.5 180  sin(0 {-amplitude/2} {frequency})
Rsource_p    drive_p    tank_p    50
Rsource_n    drive_n    tank_n    50

* ----------------------------------------------------------------------------
* Enable from a kit buffer
* ----------------------------------------------------------------------------
Venable      enable_in  0  pulse({enable_start*vddh} {vddh} 2n 100p 100p 1 2)
Xenable      det_en     enable_in  vddh_bench  0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Device under test and comparator load
* ----------------------------------------------------------------------------
Xdetector    tank_p tank_n vdd_block det ref det_en nbias vddh_block 0  osc_peak_detector
Ccompare_det det  0  25f   $ comparator input estimate
Ccompare_ref ref  0  25f   $ comparator input estimate

.options method=trap reltol=1e-4

* Trapezoidal steps of 40 ps read the trip within 0.07 mV of Gear at 10 ps
* at all nine corners and temperatures (tt at 27 C: 180.59 mV at 40 ps,
* 180.55 at 20 ps, 180.54 with Gear at 10 ps), in a third of the time.
.save v(det) v(ref) v(tank_p) v(drive_p) i(Vcore_block) i(Vhigh_block)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Tank load, det_en high
* ----------------------------------------------------------------------------
alterparam enable_start = 1
reset
ac lin 1 1.5e9 1.5e9
let admittance = (v(drive_p) - v(tank_p)) / 50 / v(tank_p)
let load = imag(admittance) / (2 * pi * 1.5e9) * 1e15
set load_text = "$&load"
destroy all
setplot const
let tank_load = $load_text

* ----------------------------------------------------------------------------
* Trip search
* ----------------------------------------------------------------------------
* Each trial starts with det_en low and is read 100 ns later, so the enable
* and the amplitude step are settled within the search time of the logic.
* Vectors live in the const plot, because every transient starts a new plot.
alterparam enable_start = 0
let low = 0.14
let high = 0.26
let error_low = 0
let error_high = 0
let supply = 0
let trial = 0
while trial < 6
  let value = low + (high - low) * error_low / (error_low - error_high + 1e-12)
  if trial = 0
    let value = low
  end
  if trial = 1
    let value = high
  end
  alterparam amplitude = $&value
  reset
  tran 40p 100n 90n 40p
  linearize v(det) v(ref) i(Vcore_block) i(Vhigh_block)
  let difference = mean(v(det)) - mean(v(ref))
  let current = -(mean(i(Vcore_block)) + mean(i(Vhigh_block))) * 1e6
  set error_text = "$&difference"
  set current_text = "$&current"
  destroy all
  setplot const
  let error = $error_text
  let supply = $current_text
  echo "trial $&trial amplitude $&value error $&error"
  if trial = 0
    let error_low = error
  end
  if trial = 1
    let error_high = error
  end
  if trial > 1
    if error < 0
      let low = value
      let error_low = error
    else
      let high = value
      let error_high = error
    end
  end
  let trial = trial + 1
end

let trip = (low + (high - low) * error_low / (error_low - error_high)) * 1000
echo "trip_mv = $&trip"
echo "det_supply_ua = $&supply"
echo "tank_load_ff = $&tank_load"
.endc
.end
