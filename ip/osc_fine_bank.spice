* ----------------------------------------------------------------------------
* osc_fine_bank.spice    6-bit binary MOS-varactor bank across the tank
* ----------------------------------------------------------------------------
.subckt osc_fine_bank tank_p tank_n fine5 fine4 fine3 fine2 fine1 fine0 vdd vss

* Each unit is one varactor on either tank node, with its gate on the tank and
* its source and drain on the bit's control node. A high bit pulls that node
* to vss and inverts the channels. A low bit holds it at vdd, the tank's
* common mode, where the channels stay depleted. Both sides of a bit share the
* node, so the differential current does not pass through the inverter.
* The fine pins may come at vdd or vddh levels, because a high input above vdd
* only holds the inverter's PMOS further off.
* Bit k is one instance of 2^k units a side (m), which the simulator sets
* in parallel exactly; an ng device would have less gate capacitance than
* the same fingers drawn apart and break the binary steps. The kit draws
* the threshold term of an instance's mismatch over its whole area, so
* only its 4 nm width and 2 nm length terms are drawn once for a bit.

* bit 5, 32 units a side
XVP5      ctl5     tank_p   ctl5     vss   sg13_lv_nmos  w=0.15u  l=0.33u  ng=1  m=32  $ one LSB, 0.45 fF a side at tt (0.10 fF at l=0.13u)
XVN5      ctl5     tank_n   ctl5     vss   sg13_lv_nmos  w=0.15u  l=0.33u  ng=1  m=32
Xinv5     ctl5     fine5    vdd      vss   sg13g2_inv_1                         $ carries only common-mode and switching current

* bit 4, 16 units a side
XVP4      ctl4     tank_p   ctl4     vss   sg13_lv_nmos  w=0.15u  l=0.33u  ng=1  m=16
XVN4      ctl4     tank_n   ctl4     vss   sg13_lv_nmos  w=0.15u  l=0.33u  ng=1  m=16
Xinv4     ctl4     fine4    vdd      vss   sg13g2_inv_1

* bit 3, 8 units a side
XVP3      ctl3     tank_p   ctl3     vss   sg13_lv_nmos  w=0.15u  l=0.33u  ng=1  m=8
XVN3      ctl3     tank_n   ctl3     vss   sg13_lv_nmos  w=0.15u  l=0.33u  ng=1  m=8
Xinv3     ctl3     fine3    vdd      vss   sg13g2_inv_1

* bit 2, 4 units a side
XVP2      ctl2     tank_p   ctl2     vss   sg13_lv_nmos  w=0.15u  l=0.33u  ng=1  m=4
XVN2      ctl2     tank_n   ctl2     vss   sg13_lv_nmos  w=0.15u  l=0.33u  ng=1  m=4
Xinv2     ctl2     fine2    vdd      vss   sg13g2_inv_1

* bit 1, 2 units a side
XVP1      ctl1     tank_p   ctl1     vss   sg13_lv_nmos  w=0.15u  l=0.33u  ng=1  m=2
XVN1      ctl1     tank_n   ctl1     vss   sg13_lv_nmos  w=0.15u  l=0.33u  ng=1  m=2
Xinv1     ctl1     fine1    vdd      vss   sg13g2_inv_1

* bit 0, 1 unit a side
XVP0      ctl0     tank_p   ctl0     vss   sg13_lv_nmos  w=0.15u  l=0.33u  ng=1  m=1
XVN0      ctl0     tank_n   ctl0     vss   sg13_lv_nmos  w=0.15u  l=0.33u  ng=1  m=1
Xinv0     ctl0     fine0    vdd      vss   sg13g2_inv_1

.ends osc_fine_bank
