* model's noise factor at the picked bank code
* ----------------------------------------------------------------------------
* model_noise.sp    input noise of the biased tank
* ----------------------------------------------------------------------------
* The model bench gives bank, code, fbelow and fabove, 1 MHz either side of
* the predicted frequency. The noise is read as a current across the tank,
* so the tank's gain, which the pair's negative conductance raises, drops
* out.
.include $ROOT/ip/osc_inductor.spice
.include $ROOT/benches/tank_loaded.inc
.param base = 1
IDRIVE   tank_n   tank_p   dc 0 ac 1

.control
set num_threads=1
noise v(tank_p, tank_n) IDRIVE lin 3 {fbelow} {fabove}
setplot noise1
let biased = inoise_spectrum[1]
echo "noise_biased = $&biased"
.endc
.end
