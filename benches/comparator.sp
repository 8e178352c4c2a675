comparator decision, delay, supply current and kickback
* ----------------------------------------------------------------------------
* comparator.sp    osc_comparator at 1 and 0.1 mV, both common modes
* ----------------------------------------------------------------------------
.include ip/osc_comparator.spice

.param cm    = 0.3
.param vdiff = 1m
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
* det and ref each sit on an 18 x 18 um cmim hold capacitor with about 25 fF
* of wiring, and the followers or the replica restore them through their
* output resistance at the trip: a 1 uA step into det and ref of the
* extracted detector, driven at 178 mV, reads 4.2 to 4.4 kOhm at
* ss_cold and -20 C, 4.7 to 4.8 kOhm at tt and 5.4 kOhm at ff_hot and 85 C.
* The sources here are 5.5 kOhm and the detector's own capacitor.
* The sign flips 20 ns after the second and fourth rising edges, 30 ns
* before the next decision; the error left on the inputs there (figure
* kick_residual_uv) read 7.6, 20.9 and 6.1 uV at tt, ss_cold and ff_hot in
* the CI run of revision 714f478.
Vinp     inp_source  0    pwl(0 {pos} 80n {pos} 81n {neg} 180n {neg} 181n {pos})
Vinn     inn_source  0    pwl(0 {neg} 80n {neg} 81n {pos} 180n {pos} 181n {neg})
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
save v(clk) v(out) v(inp) v(inn) v(vddh_comparator) i(Vcomparator) v(xdut.set_b) v(xdut.reset_b)

set decide_pos = 1
set decide_neg = 1
set delay_ps   = 0
set supply_ua  = 0
set kick_mv    = 0
set residual_uv = 0

foreach level 0.3 0.7

  * --------------------------------------------------------------------------
  * Decisions at 1 mV
  * --------------------------------------------------------------------------
  * Each decision is read at the next rising clock edge, as the logic reads it.
  alterparam cm = $level
  alterparam vdiff = 1m
  reset
  tran 20p 311n

  meas tran rail  find v(vddh_comparator) at=1n > /dev/null
  let half = rail/2
  set half_level = "$&half"
  let neg = $level - 0.5m
  meas tran read_pos1  when v(clk)=half rise=3 > /dev/null
  meas tran read_neg   when v(clk)=half rise=5 > /dev/null
  meas tran read_pos2  when v(clk)=half rise=7 > /dev/null
  meas tran out_pos1   find v(out) at=read_pos1 > /dev/null
  meas tran out_neg    find v(out) at=read_neg > /dev/null
  meas tran out_pos2   find v(out) at=read_pos2 > /dev/null
  if out_pos1 < half
    set decide_pos = 0
  end
  if out_pos2 < half
    set decide_pos = 0
  end
  if out_neg > half
    set decide_neg = 0
  end

  meas tran charge  integ i(Vcomparator) from=60n to=260n > /dev/null
  let supply = -charge / 200n * 1e6
  if supply > $supply_ua
    set supply_ua = $&supply
  end

  * kick on inp during the negative input, and what is left of it just
  * before the next decision
  meas tran inp_max  max v(inp) from=100n to=175n > /dev/null
  meas tran inp_min  min v(inp) from=100n to=175n > /dev/null
  let kick = max(abs(inp_max - neg), abs(inp_min - neg)) * 1e3
  if kick > $kick_mv
    set kick_mv = $&kick
  end
  meas tran next_edge  when v(clk)=half rise=4 > /dev/null
  let settle_at = next_edge - 0.2n
  meas tran inp_left  find v(inp) at=settle_at > /dev/null
  meas tran inn_left  find v(inn) at=settle_at > /dev/null
  let residual = abs(inp_left - inn_left + 1m) * 1e6
  if residual > $residual_uv
    set residual_uv = $&residual
  end

  * --------------------------------------------------------------------------
  * Delay at 0.1 mV
  * --------------------------------------------------------------------------
  * The delay runs to the first fall of set_b or reset_b, the hold latch's
  * inputs, whichever way the latch resolves. At 0.1 mV the sign is the
  * offset's, which the rows at 1 mV judge; this row judges only that a
  * decision is reached while the clock is high. A latch still unresolved
  * when the clock falls counts as 50 ns and fails the row.
  alterparam vdiff = 0.1m
  reset
  tran 20p 240n
  let half = $half_level
  let hold_in = (v(xdut.set_b) + v(xdut.reset_b) - abs(v(xdut.set_b) - v(xdut.reset_b))) / 2

  meas tran edge_first   when v(clk)=half rise=3 > /dev/null
  meas tran edge_second  when v(clk)=half rise=5 > /dev/null
  let split_first = edge_first + 50n
  let split_second = edge_second + 50n
  meas tran split_first   when hold_in=half fall=1 td=edge_first > /dev/null
  meas tran split_second  when hold_in=half fall=1 td=edge_second > /dev/null
  let delay = max(split_first - edge_first, split_second - edge_second) * 1e12
  if delay > 50000
    let delay = 50000
  end
  if delay > $delay_ps
    set delay_ps = $&delay
  end
end

echo "decide_pos = $decide_pos"
echo "decide_neg = $decide_neg"
echo "delay_ps = $delay_ps"
echo "supply_ua = $supply_ua"
echo "kickback_mv = $kick_mv"
echo "kick_residual_uv = $residual_uv"
.endc
.end
