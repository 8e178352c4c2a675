* model's tank transients: frequency and amplitude at given tail codes
* ----------------------------------------------------------------------------
* model_tank.sp    loaded tank from a kick, one run a tail code
* ----------------------------------------------------------------------------
* The model bench gives bank, codes (the tail codes, in order), step, span
* and kick.
.include $ROOT/ip/osc_inductor.spice
.include $ROOT/benches/tank_loaded.inc
.param code = 0
.param base = 1

* A kick of 25 ps at 4.2 mA puts about 190 mV across the 563 fF
* differential tank, so each run starts near its final amplitude.
IKICK    tank_n   tank_p   pwl(0 0 1n 0 1.005n {kick} 1.025n {kick} 1.03n 0)

* The trapezoidal rule reads the tank's frequency low by about (w h)^2 / 12,
* 0.30 % at 20 ps, so frequency runs take a finer step.
.options method=trap reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tank_p) v(tank_n)
let runs = 0
foreach wanted {codes}
  alterparam code = $wanted
  reset
  tran {step} {span} 0 {step}
  let tank = v(tank_p) - v(tank_n)
  wrdata tank_code$wanted tank
  destroy all
  setplot const
  let runs = runs + 1
end
echo "tank_runs = $&runs"
.endc
.end
