* LO buffer gain into 50 fF and supply current against swing
* ----------------------------------------------------------------------------
* buffer.sp    gain and vddh current at no swing and 100 mV a side
* ----------------------------------------------------------------------------

* tank drive at vdd, 1.5 GHz, through the tank's own resistance
VP       sp       0        dc {vdd} sin({vdd} 0.1 1.5g 0 0 0)
VN       sn       0        dc {vdd} sin({vdd} 0.1 1.5g 0 0 180)
RP       sp       tp       50
RN       sn       tn       50
VQ       tq       0        {vdd}

* ----------------------------------------------------------------------------
* Bias blocks and tail DACs
* ----------------------------------------------------------------------------
* Each copy takes nbias from a DAC of its own, so that the sinks follow
* 1/R_rsil as in the circuit and the swinging copy cannot disturb the quiet
* one's bias. Every code pin is low and the tail sits at the core's common
* source.
VHI      vhi      0        {vddh}
VBG      bg       0        0.6
XRBG     bg       bgs      0        rsil     w=0.5u   l=428u
VBGS     bgs      0        0
FREF     vhi      iref     VBGS     0.1
RREF     vhi      iref     10meg
FREFQ    vhi      irefq    VBGS     0.1
RREFQ    vhi      irefq    10meg
XDAC     tail     iref     nbias    0 0 0 0 0 vhi 0  osc_tail_dac
XDACQ    tail     irefq    nbiasq   0 0 0 0 0 vhi 0  osc_tail_dac
Vtail    tail     0        0.35

* ----------------------------------------------------------------------------
* Swinging copy and quiet copy
* ----------------------------------------------------------------------------
VDDH     vddh     0        {vddh}
VDDQ     vddq     0        {vddh}
XBUF     tp       tn       lo_p     lo_n     nbias    vhi      vddh     0  osc_buffer
XBUFQ    tq       tq       lq_p     lq_n     nbiasq   vhi      vddq     0  osc_buffer
CLP      lo_p     0        50f
CLN      lo_n     0        50f
CQP      lq_p     0        50f
CQN      lq_n     0        50f

.control
set num_threads=1
save v(lo_p) v(lo_n) v(tp) v(tn) i(VDDH) i(VDDQ)
tran 5p 20n
meas tran loud avg i(VDDH) from=10n to=20n
meas tran quiet avg i(VDDQ) from=10n to=20n
let lo = v(lo_p) - v(lo_n)
let tank = v(tp) - v(tn)
meas tran lopp pp lo from=10n to=20n
meas tran tankpp pp tank from=10n to=20n
let gain = lopp/tankpp
let iquiet = -quiet*1e6
let iloud = -loud*1e6
let rise = (iloud/iquiet-1)*100
let lomv = lopp/2*1e3
echo "gain = $&gain"
echo "lo_mv = $&lomv"
echo "i_quiet_ua = $&iquiet"
echo "i_swing_ua = $&iloud"
echo "current_rise_pct = $&rise"
.endc
.end
