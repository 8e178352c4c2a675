* model's tank transients: frequency and amplitude at given tail codes
* ----------------------------------------------------------------------------
* model_tank.sp    loaded tank from a kick, one run a tail code
* ----------------------------------------------------------------------------
* The model bench gives bank, codes (the tail codes, in order) and span.
.include $ROOT/ip/osc_inductor.spice
.include $ROOT/benches/tank_loaded.inc
.param code = 0
.param base = 1

* Kick of 84 fC, about 150 mV across the 563 fF differential tank, so each
* run starts near its final amplitude and settles within a few tens of ns.
IKICK    tank_n   tank_p   pwl(0 0 1n 0 1.005n 4.2m 1.025n 4.2m 1.03n 0)

* Integration as in whole, whose 20 ps trapezoidal step reads the
* frequency 0.3 % low; the model's fit takes the same error with it.
.options method=trap reltol=1e-3 maxstep=20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tank_p) v(tank_n)
let runs = 0
foreach wanted {codes}
  alterparam code = $wanted
  reset
  tran 20p {span}
  let tank = v(tank_p) - v(tank_n)
  wrdata tank_code$wanted tank
  destroy all
  setplot const
  let runs = runs + 1
end
echo "tank_runs = $&runs"
.endc
.end
