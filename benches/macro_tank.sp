tank capacitance of the analog macro at bank codes 0 and 31
* ----------------------------------------------------------------------------
* macro_tank.sp    osc_analog tank capacitance a side
* ----------------------------------------------------------------------------

.param bank = 0

* ----------------------------------------------------------------------------
* Supplies, bias block and pins
* ----------------------------------------------------------------------------
* The tail runs at code 8 with det_en high, so the pair, the detector and
* the buffer load the tank at their bias. Both tank lines sit at vdd.
VDD      vdd      0        {vdd}
VDDH     vddh     0        {vddh}
.include $ROOT/benches/bias_block.inc
VPD      pd       0        0
VEN      en       0        {vddh}
VDET     det_en   0        {vddh}
VCLK     clk_ref  0        0
VC4      code4    0        0
VC3      code3    0        {vddh}
VC2      code2    0        0
VC1      code1    0        0
VC0      code0    0        0
VB4      bank4    0        {vddh*floor(bank/16)}
VB3      bank3    0        {vddh*(floor(bank/8)-2*floor(bank/16))}
VB2      bank2    0        {vddh*(floor(bank/4)-2*floor(bank/8))}
VB1      bank1    0        {vddh*(floor(bank/2)-2*floor(bank/4))}
VB0      bank0    0        {vddh*(bank-2*floor(bank/2))}

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
LTP      vdd      tank_p   1
LTN      vdd      tank_n   1
XANA     vdd vddh 0 iref pd tank_p tank_n bank4 bank3 bank2 bank1 bank0
+        lo_p lo_n clk_ref en det_en code4 code3 code2 code1 code0 comp  osc_analog
CLP      lo_p     0        50f
CLN      lo_n     0        50f
IDRIVE   tank_p   tank_n   dc 0 ac 1

* The 1 H chokes hold the tank lines at vdd and are open at 1.5 GHz. Each
* side's capacitance is twice that of the differential admittance, whose
* drive flows from tank_p to tank_n.
.options reltol=1e-4
.control
set num_threads=1
alterparam bank = 0
reset
ac lin 1 1.5g 1.5g
let c0_ff = 2e15 * imag(1 / (v(tank_n) - v(tank_p))) / (2 * pi * 1.5e9)
echo "c_code0_ff = $&c0_ff"
alterparam bank = 31
reset
ac lin 1 1.5g 1.5g
let c31_ff = 2e15 * imag(1 / (v(tank_n) - v(tank_p))) / (2 * pi * 1.5e9)
echo "c_code31_ff = $&c31_ff"
.endc
.end
