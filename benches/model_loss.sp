* model's tank loss at the picked bank code
* ----------------------------------------------------------------------------
* model_loss.sp    differential loss of the idle tank
* ----------------------------------------------------------------------------
* The model bench gives bank and freq (the predicted frequency, Hz). en is
* low, so the pair is off and the loss does not depend on the tail code.
.include $ROOT/ip/osc_inductor.spice
.include $ROOT/benches/tank_loaded.inc
.param base = 0
.param code = 0
IDRIVE   tank_n   tank_p   dc 0 ac 1

.control
set num_threads=1
ac lin 1 {freq} {freq}
let z_tank = v(tank_p) - v(tank_n)
let r_diff = 1 / real(1 / z_tank)
echo "r_diff = $&r_diff"
.endc
.end
