* core start-up margin and inductor Q
* ----------------------------------------------------------------------------
* core.sp    pair conductance against tank loss at 1.5 GHz
* ----------------------------------------------------------------------------
.include $ROOT/ip/osc_inductor.spice

* core at the tank's DC point, tail from the DAC at code 13
* Code 13 is 185 uA at nominal iref, the current at which the margin has
* always been judged, so the row keeps its meaning across DAC changes.
VP       cp       0        dc {vdd} ac 0.5 0
VN       cn       0        dc {vdd} ac 0.5 180
XCORE    cp       cn       tail     0        osc_core
XDAC     tail     iref     nbias    0 hi hi 0 hi hi 0  osc_tail_dac
VHI      hi       0        {vddh}
IREF     0        iref     10u

* tank alone: inductors, bank at mid code, estimated loads
VTP      tp       0        dc 0 ac 0.5 0
VTN      tn       0        dc 0 ac 0.5 180
RTP      tp       tp2      1m
RTN      tn       tn2      1m
XLP      vdd      tp2      0        osc_inductor
XLN      vdd      tn2      0        osc_inductor
XBANK    tp2      tn2      0 hi hi hi hi  vdd  0  osc_cap_bank
CLP      tp2      0        250f
CLN      tn2      0        250f
VDD      vdd      0        {vdd}

* inductor alone, far end grounded
VQ       q        0        dc 0 ac 1
XLQ      0        q        0        osc_inductor

.control
set num_threads=1
ac lin 1 1.5e9 1.5e9
let gcore = real(-i(VP))
let gtank = real(-i(VTP))
let margin = -gcore/gtank
let zq = -1/i(VQ)
let qind = imag(zq)/real(zq)
let m = margin
let q = qind
echo "startup_margin = $&m"
echo "q_ind = $&q"
op
let itail = (-i(VP)-i(VN))*1e6
echo "tail_ua = $&itail"
.endc
.end
