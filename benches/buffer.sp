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

* nbias from a 10 uA diode for each copy
IREF     0        iref     10u
XMD      iref     iref     0        0        sg13_lv_nmos  w=4u  l=2u    ng=4
IREFQ    0        irefq    10u
XMDQ     irefq    irefq    0        0        sg13_lv_nmos  w=4u  l=2u    ng=4

* swinging copy and quiet copy
VDDH     vddh     0        {vddh}
VDDQ     vddq     0        {vddh}
VEN      en       0        {vddh}
XBUF     tp       tn       lo_p     lo_n     iref     en       vddh     0  osc_buffer
XBUFQ    tq       tq       lq_p     lq_n     irefq    en       vddq     0  osc_buffer
CLP      lo_p     0        50f
CLN      lo_n     0        50f
CQP      lq_p     0        50f
CQN      lq_n     0        50f

.control
set num_threads=1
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
