* ----------------------------------------------------------------------------
* tank_loaded.inc    tank after calibration, for the model's decks
* ----------------------------------------------------------------------------
* The analog macro at tail code and bank code, with the buffer into 50 fF
* and det_en low. base = 0 pulls en low, so the pair and the buffer's sinks
* are off, as in standby.

* supplies and bias block
VDD      vdd      0        {vdd}
VDDH     vddh     0        {vddh}
.include $ROOT/benches/bias_block.inc

* tail and bank codes as logic levels
VS4      code4    0        {vddh*floor(code/16)}
VS3      code3    0        {vddh*(floor(code/8)-2*floor(code/16))}
VS2      code2    0        {vddh*(floor(code/4)-2*floor(code/8))}
VS1      code1    0        {vddh*(floor(code/2)-2*floor(code/4))}
VS0      code0    0        {vddh*(code-2*floor(code/2))}
VEN      en       0        {vddh*base}
VPD      pd       0        0
VDET     det_en   0        0
VCLK     clk_ref  0        0
VB4      bank4    0        {vddh*floor(bank/16)}
VB3      bank3    0        {vddh*(floor(bank/8)-2*floor(bank/16))}
VB2      bank2    0        {vddh*(floor(bank/4)-2*floor(bank/8))}
VB1      bank1    0        {vddh*(floor(bank/2)-2*floor(bank/4))}
VB0      bank0    0        {vddh*(bank-2*floor(bank/2))}

* tank
XLP      vdd      tank_p   0        osc_inductor
XLN      vdd      tank_n   0        osc_inductor
XANA     vdd vddh 0 iref pd tank_p tank_n bank4 bank3 bank2 bank1 bank0
+        lo_p lo_n clk_ref en det_en code4 code3 code2 code1 code0 comp  osc_analog

* fine bank at code 32 and prescaler off, as with fll_en low
.param trim_fine  = 32
.param trim_count = 0
.include $ROOT/benches/tank_trim.inc

* loads
CLP      lo_p     0        50f
CLN      lo_n     0        50f
CCMP     comp     0        5f
