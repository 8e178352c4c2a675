* model's tank transients: frequency against bank, fine and tail code
* ----------------------------------------------------------------------------
* model_fll.sp    loaded tank from a kick, one run a setting
* ----------------------------------------------------------------------------
* The model bench gives runs (the run numbers, in order) and for each run a
* bank code, fine code, tail code, prescaler state and kick, as lists.
.include $ROOT/ip/osc_inductor.spice
.include $ROOT/benches/tank_loaded.inc
.param bank = 16
.param code = 0
.param base = 1
.param kick = 4.2m

IKICK    tank_n   tank_p   pwl(0 0 1n 0 1.005n {kick} 1.025n {kick} 1.03n 0)

.options method=trap reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tank_p) v(tank_n)
compose banks values {banks}
compose fines values {fines}
compose tails values {tails}
compose counts values {counts}
compose kicks values {kicks}
let runs = 0
foreach run {runs}
  let value = banks[$run]
  alterparam bank = $&value
  let value = fines[$run]
  alterparam trim_fine = $&value
  let value = tails[$run]
  alterparam code = $&value
  let value = counts[$run]
  alterparam trim_count = $&value
  let value = kicks[$run]
  alterparam kick = $&value
  reset
  tran {step} {span} 0 {step}
  let tank = v(tank_p) - v(tank_n)
  wrdata fll_run$run tank
  destroy all
  setplot const
  let runs = runs + 1
end
echo "fll_runs = $&runs"
.endc
.end
