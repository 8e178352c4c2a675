* ----------------------------------------------------------------------------
* tank_loaded.inc    tank after calibration, for the model's decks
* ----------------------------------------------------------------------------
* Core, tail DAC at code, bank at bank, buffer into 50 fF and the detector
* with det_en low, wired as in osc_top. base = 0 opens the base switch too,
* so the pair is off; the buffer's sink stays enabled.

* supplies and bias block
VDD      vdd      0        {vdd}
VDDH     vddh     0        {vddh}
VBG      bg       0        0.6
XRBG     bg       bgs      0        rsil     w=0.5u   l=428u
VBGS     bgs      0        0
FREF     vddh     iref     VBGS     0.1
RREF     vddh     iref     10meg

* tail and bank codes as logic levels
VS4      s4       0        {vddh*floor(code/16)}
VS3      s3       0        {vddh*(floor(code/8)-2*floor(code/16))}
VS2      s2       0        {vddh*(floor(code/4)-2*floor(code/8))}
VS1      s1       0        {vddh*(floor(code/2)-2*floor(code/4))}
VS0      s0       0        {vddh*(code-2*floor(code/2))}
VSB      sb       0        {vddh*base}
VB4      b4       0        {vddh*floor(bank/16)}
VB3      b3       0        {vddh*(floor(bank/8)-2*floor(bank/16))}
VB2      b2       0        {vddh*(floor(bank/4)-2*floor(bank/8))}
VB1      b1       0        {vddh*(floor(bank/2)-2*floor(bank/4))}
VB0      b0       0        {vddh*(bank-2*floor(bank/2))}

* tank
XLP      vdd      tank_p   0        osc_inductor
XLN      vdd      tank_n   0        osc_inductor
XCORE    tank_p   tank_n   tail     0        osc_core
XBANK    tank_p   tank_n   b4 b3 b2 b1 b0 vdd 0  osc_cap_bank
XDAC     tail     iref     nbias    s4 s3 s2 s1 s0 sb 0  osc_tail_dac

* loads
XBUF     tank_p   tank_n   lo_p     lo_n     nbias    vddh     vddh  0  osc_buffer
CLP      lo_p     0        50f
CLN      lo_n     0        50f
Xdetector tank_p tank_n vdd det ref 0 nbias vddh 0  osc_peak_detector

* wiring between blocks, as in osc_top
CWP      tank_p   0        20f
CWN      tank_n   0        20f
CWT      tail     0        10f
CWD      det      0        10f
CWR      ref      0        10f
