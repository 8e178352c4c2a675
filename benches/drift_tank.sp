* wake-up of the loaded tank at a stored tail code
* ----------------------------------------------------------------------------
* drift_tank.sp    start from a 1 mV imbalance, det_en low
* ----------------------------------------------------------------------------
* The drift bench gives bank and code, and runs this deck at the
* calibration temperature plus and minus 10 C.
.include $ROOT/ip/osc_inductor.spice
.include $ROOT/benches/tank_loaded.inc
.param base = 1

* 1 mV differential imbalance, 0.56 fC on the 563 fF differential tank
IKICK    tank_n   tank_p   pwl(0 0 1n 0 1.005n 28u 1.025n 28u 1.03n 0)

.options method=trap reltol=1e-3 maxstep=20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tank_p) v(tank_n)
tran 20p 150n
let tank = v(tank_p) - v(tank_n)
wrdata drift_tank.txt tank
echo "drift_runs = 1"
.endc
.end
