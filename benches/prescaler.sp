* prescaler count, tank loading, supply current and hold
* ----------------------------------------------------------------------------
* prescaler.sp    window counts, tank loading, current and hold
* ----------------------------------------------------------------------------
.include $ROOT/ip/osc_prescaler.spice

.param amp    = 0.1     freq   = 1.5g
.param enable = 1       open   = 1
.param start  = 5n      length = 3.05n   period = 6.1n
.param init0  = 0       init1  = 0       init2  = 0

* tank lines around vdd
VDDH     vddh     0        {vddh}
VP       tank_p   0        dc {vdd} sin({vdd} {amp} {freq} 0 0 0)
VN       tank_n   0        dc {vdd} sin({vdd} {amp} {freq} 0 0 180)

* count_en held from the operating point, as the logic powers the limiter
* two periods before a window; window pulses at vddh levels
VEN      count_en 0        {vddh*enable}
VWIN     window   0        pulse(0 {vddh*open} {start} 80p 80p {length} {period})

XDUT     tank_p   tank_n   count_en window   div state2 state1 state0 vddh 0  osc_prescaler

* each output into a kit buffer and 2 fF of wire
XLD      load_div div      vddh     0        sg13g2_buf_1
XL2      load2    state2   vddh     0        sg13g2_buf_1
XL1      load1    state1   vddh     0        sg13g2_buf_1
XL0      load0    state0   vddh     0        sg13g2_buf_1
CWD      div      0        2f
CW2      state2   0        2f
CW1      state1   0        2f
CW0      state0   0        2f

* divider state at the start of a run
.ic v(xdut.q0)={init0*vddh} v(xdut.q1)={init1*vddh} v(xdut.q2)={init2*vddh}

* A 5 ps step keeps the integrator's error on the LO period near 0.02 %.
.options method=trap

.control
set num_threads=1
save v(vddh) v(state0) v(state1) v(state2) v(div) v(xdut.gated) i(VDDH) i(VP) i(VN)
+ v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.xbit1.y) v(xdut.xbit2.y) v(xdut.xbit1.x) v(xdut.xbit2.x)
let maxstep = 5e-12

* ----------------------------------------------------------------------------
* Window counts
* ----------------------------------------------------------------------------
* Eight windows a run, 3.05 ns long every 6.1 ns, so the window's start
* steps across the LO period by 0.54 of a cycle at 1.4 GHz and 0.76 at
* 1.6 GHz, and each window moves the divider by four or five. A window's
* count is read from the bits and div's rising edges as the logic does,
* 0.5 ns before its rise and 2.5 ns after its fall.
compose freqs values 1.4e9 1.6e9 1.4e9 1.6e9
compose amps values 0.05 0.05 0.15 0.15
let windows = 0
let count_errors = 0
let lo_errors = 0
let runts = 0
let closed_steps = 0
let lo_error_max = 0
let settle_max = 0
let run = 0
while run < 4
  let frequency = freqs[run]
  let amplitude = amps[run]
  alterparam freq = $&frequency
  alterparam amp = $&amplitude
  reset
  tran 1p 54.5n 0 $&maxstep
  let half = v(vddh)[0] / 2
  let points = length(time)
  let later = time[1,points-1]
  let state = (v(state0) gt half) + 2 * (v(state1) gt half) + 4 * (v(state2) gt half)
  let step = state[1,points-1] - state[0,points-2]
  let moved = step ne 0
  let div_high = v(div) gt half
  let div_rise = div_high[1,points-1] * (1 - div_high[0,points-2])
  let gate_mid = v(xdut.gated) gt half
  let gate_low = v(xdut.gated) gt (0.4 * half)
  let gate_high = v(xdut.gated) gt (1.6 * half)
  let rise_mid = gate_mid[1,points-1] * (1 - gate_mid[0,points-2])
  let rise_low = gate_low[1,points-1] * (1 - gate_low[0,points-2])
  let rise_high = gate_high[1,points-1] * (1 - gate_high[0,points-2])
  let window = 0
  while window < 8
    let rise = 5.04e-9 + window * 6.1e-9
    let fall = rise + 3.13e-9
    let before = rise - 0.5e-9
    let after = fall + 2.5e-9
    let span = (later gt before) * (later le after)
    let near_before = (later gt (before - 0.05e-9)) * (later le before)
    let near_after = (later gt (after - 0.05e-9)) * (later le after)
    let state_before = vecmax(state[1,points-1] * near_before)
    let state_after = vecmax(state[1,points-1] * near_after)
    let div_count = floor(mean(div_rise * span) * length(span) + 0.5)
    let gate_count = floor(mean(rise_mid * span) * length(span) + 0.5)
    let gate_low_count = floor(mean(rise_low * span) * length(span) + 0.5)
    let gate_high_count = floor(mean(rise_high * span) * length(span) + 0.5)
    let count = 8 * div_count + (state_after + 4) % 8 - (state_before + 4) % 8
    let lo_count = floor(fall * frequency) - floor(rise * frequency)
    let lo_error = abs(count - lo_count)
    if count ne gate_count
      let count_errors = count_errors + 1
    end

    if lo_error gt 1
      let lo_errors = lo_errors + 1
    end
    if lo_error gt lo_error_max
      let lo_error_max = lo_error
    end
    if (gate_low_count ne gate_count) | (gate_high_count ne gate_count)
      let runts = runts + 1
    end
    let settle = vecmax(later * moved * (later gt fall) * (later le after)) - fall
    if settle gt settle_max
      let settle_max = settle
    end
    if window lt 7
      let next = before + 6.1e-9
      let closed = (later gt after) * (later le next)
      let closed_steps = closed_steps + floor(mean((moved + rise_low) * closed) * length(closed) + 0.5)
    end
    let windows = windows + 1
    let window = window + 1
  end
  destroy all
  setplot const
  let run = run + 1
end
let count_errors = count_errors + lo_errors + closed_steps
let settle_ns = settle_max * 1e9
echo "windows = $&windows"
echo "count_errors = $&count_errors"
echo "runts = $&runts"
echo "closed_steps = $&closed_steps"
echo "lo_error_max = $&lo_error_max"
echo "settle_ns = $&settle_ns"
echo "amp_min_mv = 50"
echo "amp_max_mv = 150"
echo "f_min_ghz = 1.4"
echo "f_max_ghz = 1.6"

* ----------------------------------------------------------------------------
* Stand-still with the limiter running
* ----------------------------------------------------------------------------
* One window at 1.5 GHz and 50 mV a side, then 60 ns with count_en high and
* the window low. The state read 2.5 ns after the window falls must still
* read the same 60 ns later, and the gated clock must not rise in between.
alterparam freq = 1.5e9
alterparam amp = 0.05
alterparam start = 5n
alterparam length = 3.05n
alterparam period = 200n
reset
tran 1p 71n 0 $&maxstep
let half = v(vddh)[0] / 2
let points = length(time)
let later = time[1,points-1]
let state = (v(state0) gt half) + 2 * (v(state1) gt half) + 4 * (v(state2) gt half)
let gate_low = v(xdut.gated) gt (0.4 * half)
let rise_low = gate_low[1,points-1] * (1 - gate_low[0,points-2])
meas tran still_start find state at=10.6n > /dev/null
meas tran still_end find state at=70.6n > /dev/null
let still = (later gt 10.6e-9) * (later le 70.6e-9)
let still_rises = floor(mean(rise_low * still) * length(still) + 0.5)
let standstill_errors = (abs(still_end - still_start) gt 0) + still_rises
echo "standstill_ns = 60"
echo "standstill_errors = $&standstill_errors"
destroy all
setplot const

* ----------------------------------------------------------------------------
* Tank loading and current while counting
* ----------------------------------------------------------------------------
* 100 mV a side at 1.5 GHz, with count_en and window high and then both low.
* A side's capacitance is the fundamental of its current in quadrature with
* the drive, over the nine cycles from 3 to 9 ns.
alterparam freq = 1.5e9
alterparam amp = 0.1
alterparam start = 1.5n
alterparam length = 30n
alterparam period = 60n
let omega = 2 * pi * 1.5e9
let c_side = vector(4)
let i_count_ua = 0
let state_index = 0
while state_index < 2
  if state_index eq 0
    alterparam enable = 1
    alterparam open = 1
  else
    alterparam enable = 0
    alterparam open = 0
  end
  reset
  tran 1p 9n 0 $&maxstep
  let drive = cos(omega * time)
  let quad_p = -i(VP) * drive
  let quad_n = i(VN) * drive
  meas tran charge_p integ quad_p from=3n to=9n > /dev/null
  meas tran charge_n integ quad_n from=3n to=9n > /dev/null
  meas tran supply avg i(VDDH) from=3n to=9n > /dev/null
  let c_side[2*state_index] = 2 * charge_p / 6e-9 / (0.1 * omega) * 1e15
  let c_side[2*state_index+1] = 2 * charge_n / 6e-9 / (0.1 * omega) * 1e15
  if state_index eq 0
    let i_count_ua = -supply * 1e6
  end
  destroy all
  setplot const
  let state_index = state_index + 1
end
let c_on_p_ff = c_side[0]
let c_on_n_ff = c_side[1]
let c_off_p_ff = c_side[2]
let c_off_n_ff = c_side[3]
let c_on_ff = vecmax(c_side[0,1])
let c_off_ff = vecmax(c_side[2,3])
let dc_p = abs(c_on_p_ff - c_off_p_ff)
let dc_n = abs(c_on_n_ff - c_off_n_ff)
let dc_ff = dc_p
if dc_n gt dc_p
  let dc_ff = dc_n
end
let pull_pct = dc_ff / (2 * 1126) * 100
echo "c_on_p_ff = $&c_on_p_ff"
echo "c_on_n_ff = $&c_on_n_ff"
echo "c_off_p_ff = $&c_off_p_ff"
echo "c_off_n_ff = $&c_off_n_ff"
echo "c_on_ff = $&c_on_ff"
echo "c_off_ff = $&c_off_ff"
echo "dc_ff = $&dc_ff"
echo "pull_pct = $&pull_pct"
echo "i_count_ua = $&i_count_ua"

* ----------------------------------------------------------------------------
* Hold and idle current
* ----------------------------------------------------------------------------
* count_en is held low, so the limiter's clock rests high and the gate
* stays shut. Each of the eight states is set at the start and read 200 ns
* later, which covers both resting levels of every stage's clock. The
* divider sees the same closed gate as with the LO running, and a static
* run is about a hundred times shorter. The limiter cannot hold the gate
* from a static tank, because its first inverter is biased at its own
* threshold.
alterparam amp = 0
alterparam enable = 0
alterparam open = 0
let hold_errors = 0
let droop_max = 0
let code = 0
while code < 8
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4)
  alterparam init0 = $&bit0
  alterparam init1 = $&bit1
  alterparam init2 = $&bit2
  reset
  tran 100p 206n
  let half = v(vddh)[0] / 2
  let state = (v(state0) gt half) + 2 * (v(state1) gt half) + 4 * (v(state2) gt half)
  meas tran state_start find state at=5n > /dev/null
  meas tran state_end find state at=205n > /dev/null
  if (state_start ne code) | (state_end ne code)
    let hold_errors = hold_errors + 1
  end
  foreach node v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.xbit1.y) v(xdut.xbit2.y) v(xdut.xbit1.x) v(xdut.xbit2.x)
    meas tran level_start find $node at=5n > /dev/null
    meas tran level_end find $node at=205n > /dev/null
    let droop = abs(level_end - level_start)
    if droop gt droop_max
      let droop_max = droop
    end
  end
  destroy all
  setplot const
  let code = code + 1
end
let hold_droop_mv = droop_max * 1e3

alterparam init0 = 0
alterparam init1 = 0
alterparam init2 = 0
reset
tran 100p 20n
meas tran idle avg i(VDDH) from=10n to=20n > /dev/null
let i_off_na = -idle * 1e9
echo "hold_errors = $&hold_errors"
echo "hold_droop_mv = $&hold_droop_mv"
echo "i_off_na = $&i_off_na"
.endc
.end
