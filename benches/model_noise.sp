* model's noise factor and tank loss at the picked bank code
* ----------------------------------------------------------------------------
* model_noise.sp    input noise of the biased tank, loss of the idle one
* ----------------------------------------------------------------------------
* The model bench gives bank, code, freq (the predicted frequency, Hz),
* fbelow and fabove. The noise is read as a current across the tank, so the
* tank's gain, which the pair's negative conductance raises, drops out.
.include $ROOT/ip/osc_inductor.spice
.include $ROOT/benches/tank_loaded.inc
.param base = 1
IDRIVE   tank_n   tank_p   dc 0 ac 1

.control
set num_threads=1

* pair biased at code
noise v(tank_p, tank_n) IDRIVE lin 3 {fbelow} {fabove}
setplot noise1
let biased = inoise_spectrum[1]
echo "noise_biased = $&biased"
setplot const

* pair off, every tail switch open
alterparam base = 0
alterparam code = 0
reset
ac lin 1 {freq} {freq}
let z_tank = v(tank_p) - v(tank_n)
let r_diff = 1 / real(1 / z_tank)
echo "r_diff = $&r_diff"
.endc
.end
