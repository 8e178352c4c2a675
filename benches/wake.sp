wake-up of the analog macro from power-down at its stored code
* ----------------------------------------------------------------------------
* wake.sp    osc_analog from power-down to a settled tank
* ----------------------------------------------------------------------------
.include $ROOT/ip/osc_inductor.spice

* The stored codes are the ones that whole calibrated at tt, ss_cold and
* ff_hot before the fine bank and the prescaler joined the tank (tail
* codes 9, 5 and 14, bank codes 12, 7 and 18 with them), told apart here
* by vdd.
.param tail_code = {vdd < 0.76 ? 5 : (vdd > 0.84 ? 14 : 8)}
.param bank_code = {vdd < 0.76 ? 11 : (vdd > 0.84 ? 24 : 17)}
.param twake     = 2n

* ----------------------------------------------------------------------------
* Supplies and bias block
* ----------------------------------------------------------------------------
VDD      vdd      0        {vdd}
VDDH     vddh     0        {vddh}

* 0.6 V across rsil, copied at a tenth by a PMOS mirror from vddh, so that
* an open iref pin rises to the mirror's compliance and draws nothing
VBG      bg       0        0.6
XRBG     bg       bgs      0        rsil          w=0.5u   l=428u
VBGS     bgs      0        0
FREF     pgate    0        VBGS     0.1
XMPD     pgate    pgate    vddh     vddh  sg13_lv_pmos  w=20u  l=2u  ng=2
XMPO     iref_s   pgate    vddh     vddh  sg13_lv_pmos  w=20u  l=2u  ng=2
VIREF    iref_s   iref     0

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------
VPD      pd       0        pwl(0 {vddh} {twake} {vddh} {twake+1n} 0)
VEN      en       0        {vddh}
VCLK     clk_ref  0        0
VDET     det_en   0        0
VC4      code4    0        {vddh*floor(tail_code/16)}
VC3      code3    0        {vddh*(floor(tail_code/8)-2*floor(tail_code/16))}
VC2      code2    0        {vddh*(floor(tail_code/4)-2*floor(tail_code/8))}
VC1      code1    0        {vddh*(floor(tail_code/2)-2*floor(tail_code/4))}
VC0      code0    0        {vddh*(tail_code-2*floor(tail_code/2))}
VB4      bank4    0        {vddh*floor(bank_code/16)}
VB3      bank3    0        {vddh*(floor(bank_code/8)-2*floor(bank_code/16))}
VB2      bank2    0        {vddh*(floor(bank_code/4)-2*floor(bank_code/8))}
VB1      bank1    0        {vddh*(floor(bank_code/2)-2*floor(bank_code/4))}
VB0      bank0    0        {vddh*(bank_code-2*floor(bank_code/2))}

* ----------------------------------------------------------------------------
* Macro, inductors and loads
* ----------------------------------------------------------------------------
XLP      vdd      tank_p   0        osc_inductor
XLN      vdd      tank_n   0        osc_inductor
XANA     vdd vddh 0 iref pd tank_p tank_n bank4 bank3 bank2 bank1 bank0
+        lo_p lo_n clk_ref en det_en code4 code3 code2 code1 code0 comp  osc_analog

* fine bank at code 32 and prescaler off, as with fll_en low
.param trim_fine  = 32
.param trim_count = 0
.include $ROOT/benches/tank_trim.inc

CLP      lo_p     0        50f
CLN      lo_n     0        50f
CCMP     comp     0        5f

* 1 mV differential imbalance as the tail turns on
IKICK    tank_n   tank_p   pwl(0 0 {twake} 0 {twake+5p} 28u {twake+25p} 28u {twake+30p} 0)

* nbias and iref at 0 V, as after any sleep longer than a few microseconds
.ic v(iref)=0 v(xana.iref_dac)=0 v(xana.nbias)=0

.options method=trap reltol=1e-3 maxstep=20p abstol=1e-10 vntol=1e-5
.control
set num_threads=1
save v(tank_p) v(tank_n) v(xana.nbias) i(VIREF) v(vddh)
tran 20p 500n
let tank = v(tank_p) - v(tank_n)
let nb = v(xana.nbias)

* pd falls at 2 to 3 ns; final amplitude over the last 50 ns, nbias over
* the last 20 ns
meas tran amp_top max tank from=450n to=500n
meas tran amp_bottom min tank from=450n to=500n
meas tran nbias_final avg nb from=480n to=500n
let amp = (amp_top - amp_bottom) / 2
let amp_90 = 0.9 * amp
let nb_99 = 0.99 * nbias_final
meas tran t90 when tank=amp_90 cross=1 from=2n
meas tran t_nbias when nb=nb_99 cross=last from=2n
let wake_ns = (t90 - 2.5e-9) * 1e9
let nbias_ns = (t_nbias - 2.5e-9) * 1e9
let amp_mv = amp * 1e3
let nbias_mv = nbias_final * 1e3
echo "amp_mv = $&amp_mv"
echo "nbias_mv = $&nbias_mv"
echo "nbias_ns = $&nbias_ns"
echo "wake_ns = $&wake_ns"
.endc
.end
