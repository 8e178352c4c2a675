* ----------------------------------------------------------------------------
* osc_top.spice    oscillator IP top level
* ----------------------------------------------------------------------------
.subckt osc_top vdd vddh vss iref clk_ref rst_n en bank4 bank3 bank2 bank1 bank0
+ lo_p lo_n tail4 tail3 tail2 tail1 tail0 cal_done

* tank
XLP     vdd      tank_p   vss      osc_inductor
XLN     vdd      tank_n   vss      osc_inductor
XCORE   tank_p   tank_n   tail     vss      osc_core
XBANK   tank_p   tank_n   bk4 bk3 bk2 bk1 bk0 vdd vss  osc_cap_bank
XDAC    tail     iref     nbias    sw4 sw3 sw2 sw1 sw0 sw_base vss  osc_tail_dac

* wiring between blocks, estimate
* Every block carries its own wiring in its extracted netlist. What is left is about 150 um a side of tank line from the core
* and bank to the inductors, detector and buffer, at the 0.1 fF/um that the
* detector's own tank lines read (10 fF over 99 um), rounded up for the
* inductor pads, and 50 um of tail line to the DAC.
CWP     tank_p   vss      20f
CWN     tank_n   vss      20f
CWT     tail     vss      10f

* amplitude loop
XDET    tank_p   tank_n   vdd      det      ref      det_en   nbias    vddh  vss  osc_peak_detector
XCMP    det      ref      clk_comp comp     vddh     vss      osc_comparator
XCTL    clk_ref  rst_n    en       comp     sw4 sw3 sw2 sw1 sw0 sw_base det_en clk_comp
+       tail4 tail3 tail2 tail1 tail0 cal_done vddh vss  osc_control

* detector to comparator, estimate
* about 50 um of det and ref line, at the 0.2 fF/um of det's tracks in the
* detector's extraction
CWD     det      vss      10f
CWR     ref      vss      10f

* LO output
XBUF    tank_p   tank_n   lo_p     lo_n     nbias    sw_base  vddh     vss   osc_buffer

* bank pin buffers
XB4     bk4      bank4    vddh     vss      sg13g2_buf_1
XB3     bk3      bank3    vddh     vss      sg13g2_buf_1
XB2     bk2      bank2    vddh     vss      sg13g2_buf_1
XB1     bk1      bank1    vddh     vss      sg13g2_buf_1
XB0     bk0      bank0    vddh     vss      sg13g2_buf_1

.ends osc_top
