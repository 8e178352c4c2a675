comparator input-referred offset by bisection, both common modes
* ----------------------------------------------------------------------------
* comparator_offset.sp    osc_comparator offset at 0.3 and 0.7 V
* ----------------------------------------------------------------------------
.include ip/osc_comparator.spice

.param cm    = 0.3
.param vdiff = 0
.param pos   = {cm + vdiff/2}
.param neg   = {cm - vdiff/2}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vcomparator  vddh_comparator  0  {vddh}
Vlogic       vddh_logic       0  {vddh}

* ----------------------------------------------------------------------------
* Clock through the kit clock gate
* ----------------------------------------------------------------------------
Vclock   clock_source  0         pulse(0 {vddh} 10n 1n 1n 24n 50n)
Rclock   clock_source  clock_in  100
Xgate    clk  clock_in  vddh_logic  vddh_logic  0  sg13g2_lgcp_1

* ----------------------------------------------------------------------------
* Inputs, detector source impedance
* ----------------------------------------------------------------------------
Vinp     inp_source  0    {pos}
Vinn     inn_source  0    {neg}
* As in the comparator bench: the detector's output resistance at the trip
* (4.2 to 5.4 kOhm over the corners) and its 18 x 18 um cmim hold capacitor
* with 25 fF of wiring.
Rinp     inp_source  inp  5.5k
Rinn     inn_source  inn  5.5k
XCinp    inp         0    cap_cmim  w=18u  l=18u
XCinn    inn         0    cap_cmim  w=18u  l=18u
CWinp    inp         0    25f
CWinn    inn         0    25f

* ----------------------------------------------------------------------------
* Device under test and load
* ----------------------------------------------------------------------------
Xdut     inp  inn  clk  out  vddh_comparator  0  osc_comparator
Xload    load_out  out  vddh_logic  0  sg13g2_buf_1

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(clk) v(out) v(vddh_comparator)

* ----------------------------------------------------------------------------
* Bisection on the differential input
* ----------------------------------------------------------------------------
* Each trial is one decision from reset at the edge at 10 ns, read at the
* next rising edge as the logic reads it. Twelve halvings of +-10 mV leave
* a bracket of 5 uV.
foreach level 0.3 0.7
  alterparam cm = $level
  let low = -10m
  let high = 10m
  let trial = 0
  while trial < 12
    let value = (low + high) / 2
    alterparam vdiff = $&value
    reset
    tran 20p 61n
    meas tran rail  find v(vddh_comparator) at=1n > /dev/null
    let half = rail / 2
    meas tran edge  when v(clk)=half rise=2 > /dev/null
    meas tran level find v(out) at=edge > /dev/null
    set level_text = "$&level"
    set rail_text = "$&rail"
    destroy all
    setplot const
    let above = $level_text gt $rail_text / 2
    if above
      let high = value
    else
      let low = value
    end
    let trial = trial + 1
  end
  let offset = (low + high) / 2 * 1000
  if $level eq 0.3
    let offset_low = offset
  else
    let offset_high = offset
  end
end

echo "offset_low_mv = $&offset_low"
echo "offset_high_mv = $&offset_high"
.endc
.end
