* ----------------------------------------------------------------------------
* osc_cap_bank.spice    5-bit binary MIM bank across the tank
* ----------------------------------------------------------------------------
* Typed out by ip/write_bank.py, which holds the sizes.

.subckt osc_cap_bank tank_p tank_n bank4 bank3 bank2 bank1 bank0 vdd vss

* fixed part, 16 units across the tank
* Half of the units face each way, so both tank nodes carry the same
* bottom-plate load.
XCX0    tank_p  tank_n                  cap_cmim      w=2.68u   l=2.68u
XCX1    tank_p  tank_n                  cap_cmim      w=2.68u   l=2.68u
XCX2    tank_p  tank_n                  cap_cmim      w=2.68u   l=2.68u
XCX3    tank_p  tank_n                  cap_cmim      w=2.68u   l=2.68u
XCX4    tank_p  tank_n                  cap_cmim      w=2.68u   l=2.68u
XCX5    tank_p  tank_n                  cap_cmim      w=2.68u   l=2.68u
XCX6    tank_p  tank_n                  cap_cmim      w=2.68u   l=2.68u
XCX7    tank_p  tank_n                  cap_cmim      w=2.68u   l=2.68u
XCY0    tank_n  tank_p                  cap_cmim      w=2.68u   l=2.68u
XCY1    tank_n  tank_p                  cap_cmim      w=2.68u   l=2.68u
XCY2    tank_n  tank_p                  cap_cmim      w=2.68u   l=2.68u
XCY3    tank_n  tank_p                  cap_cmim      w=2.68u   l=2.68u
XCY4    tank_n  tank_p                  cap_cmim      w=2.68u   l=2.68u
XCY5    tank_n  tank_p                  cap_cmim      w=2.68u   l=2.68u
XCY6    tank_n  tank_p                  cap_cmim      w=2.68u   l=2.68u
XCY7    tank_n  tank_p                  cap_cmim      w=2.68u   l=2.68u

* switched units
* Each bit has one switch and a pull-down and a pull-up on each side, every
* one a single finger whose width grows with the bit's unit count, so that
* each bit sees the same parasitic per unit. Pulls of one size for every bit
* gave the small bits more parasitic per unit, and the step from 15 to 16
* was 1.6 LSB.
* The pull-downs share the switch's diffusions in the layout, so they take
* its width. The pull-ups are long and narrow because a stronger one loads
* the off node through its channel and lowers the bank's Q at low codes.

* bit 4, 16 units a side
XC4P0   tank_p  a4                      cap_cmim      w=2.68u   l=2.68u
XC4N0   tank_n  b4                      cap_cmim      w=2.68u   l=2.68u
XC4P1   tank_p  a4                      cap_cmim      w=2.68u   l=2.68u
XC4N1   tank_n  b4                      cap_cmim      w=2.68u   l=2.68u
XC4P2   tank_p  a4                      cap_cmim      w=2.68u   l=2.68u
XC4N2   tank_n  b4                      cap_cmim      w=2.68u   l=2.68u
XC4P3   tank_p  a4                      cap_cmim      w=2.68u   l=2.68u
XC4N3   tank_n  b4                      cap_cmim      w=2.68u   l=2.68u
XC4P4   tank_p  a4                      cap_cmim      w=2.68u   l=2.68u
XC4N4   tank_n  b4                      cap_cmim      w=2.68u   l=2.68u
XC4P5   tank_p  a4                      cap_cmim      w=2.68u   l=2.68u
XC4N5   tank_n  b4                      cap_cmim      w=2.68u   l=2.68u
XC4P6   tank_p  a4                      cap_cmim      w=2.68u   l=2.68u
XC4N6   tank_n  b4                      cap_cmim      w=2.68u   l=2.68u
XC4P7   tank_p  a4                      cap_cmim      w=2.68u   l=2.68u
XC4N7   tank_n  b4                      cap_cmim      w=2.68u   l=2.68u
XC4P8   tank_p  a4                      cap_cmim      w=2.68u   l=2.68u
XC4N8   tank_n  b4                      cap_cmim      w=2.68u   l=2.68u
XC4P9   tank_p  a4                      cap_cmim      w=2.68u   l=2.68u
XC4N9   tank_n  b4                      cap_cmim      w=2.68u   l=2.68u
XC4P10  tank_p  a4                      cap_cmim      w=2.68u   l=2.68u
XC4N10  tank_n  b4                      cap_cmim      w=2.68u   l=2.68u
XC4P11  tank_p  a4                      cap_cmim      w=2.68u   l=2.68u
XC4N11  tank_n  b4                      cap_cmim      w=2.68u   l=2.68u
XC4P12  tank_p  a4                      cap_cmim      w=2.68u   l=2.68u
XC4N12  tank_n  b4                      cap_cmim      w=2.68u   l=2.68u
XC4P13  tank_p  a4                      cap_cmim      w=2.68u   l=2.68u
XC4N13  tank_n  b4                      cap_cmim      w=2.68u   l=2.68u
XC4P14  tank_p  a4                      cap_cmim      w=2.68u   l=2.68u
XC4N14  tank_n  b4                      cap_cmim      w=2.68u   l=2.68u
XC4P15  tank_p  a4                      cap_cmim      w=2.68u   l=2.68u
XC4N15  tank_n  b4                      cap_cmim      w=2.68u   l=2.68u
XS4     a4      bank4   b4      vss     sg13_lv_nmos  w=24u     l=0.13u
XDA4    a4      bank4   vss     vss     sg13_lv_nmos  w=24u     l=0.13u
XDB4    b4      bank4   vss     vss     sg13_lv_nmos  w=24u     l=0.13u
XUA4    a4      bank4   vdd     vdd     sg13_lv_pmos  w=2.4u    l=2u
XUB4    b4      bank4   vdd     vdd     sg13_lv_pmos  w=2.4u    l=2u

* bit 3, 8 units a side
XC3P0   tank_p  a3                      cap_cmim      w=2.68u   l=2.68u
XC3N0   tank_n  b3                      cap_cmim      w=2.68u   l=2.68u
XC3P1   tank_p  a3                      cap_cmim      w=2.68u   l=2.68u
XC3N1   tank_n  b3                      cap_cmim      w=2.68u   l=2.68u
XC3P2   tank_p  a3                      cap_cmim      w=2.68u   l=2.68u
XC3N2   tank_n  b3                      cap_cmim      w=2.68u   l=2.68u
XC3P3   tank_p  a3                      cap_cmim      w=2.68u   l=2.68u
XC3N3   tank_n  b3                      cap_cmim      w=2.68u   l=2.68u
XC3P4   tank_p  a3                      cap_cmim      w=2.68u   l=2.68u
XC3N4   tank_n  b3                      cap_cmim      w=2.68u   l=2.68u
XC3P5   tank_p  a3                      cap_cmim      w=2.68u   l=2.68u
XC3N5   tank_n  b3                      cap_cmim      w=2.68u   l=2.68u
XC3P6   tank_p  a3                      cap_cmim      w=2.68u   l=2.68u
XC3N6   tank_n  b3                      cap_cmim      w=2.68u   l=2.68u
XC3P7   tank_p  a3                      cap_cmim      w=2.68u   l=2.68u
XC3N7   tank_n  b3                      cap_cmim      w=2.68u   l=2.68u
XS3     a3      bank3   b3      vss     sg13_lv_nmos  w=12u     l=0.13u
XDA3    a3      bank3   vss     vss     sg13_lv_nmos  w=12u     l=0.13u
XDB3    b3      bank3   vss     vss     sg13_lv_nmos  w=12u     l=0.13u
XUA3    a3      bank3   vdd     vdd     sg13_lv_pmos  w=1.2u    l=2u
XUB3    b3      bank3   vdd     vdd     sg13_lv_pmos  w=1.2u    l=2u

* bit 2, 4 units a side
XC2P0   tank_p  a2                      cap_cmim      w=2.68u   l=2.68u
XC2N0   tank_n  b2                      cap_cmim      w=2.68u   l=2.68u
XC2P1   tank_p  a2                      cap_cmim      w=2.68u   l=2.68u
XC2N1   tank_n  b2                      cap_cmim      w=2.68u   l=2.68u
XC2P2   tank_p  a2                      cap_cmim      w=2.68u   l=2.68u
XC2N2   tank_n  b2                      cap_cmim      w=2.68u   l=2.68u
XC2P3   tank_p  a2                      cap_cmim      w=2.68u   l=2.68u
XC2N3   tank_n  b2                      cap_cmim      w=2.68u   l=2.68u
XS2     a2      bank2   b2      vss     sg13_lv_nmos  w=6u      l=0.13u
XDA2    a2      bank2   vss     vss     sg13_lv_nmos  w=6u      l=0.13u
XDB2    b2      bank2   vss     vss     sg13_lv_nmos  w=6u      l=0.13u
XUA2    a2      bank2   vdd     vdd     sg13_lv_pmos  w=0.6u    l=2u
XUB2    b2      bank2   vdd     vdd     sg13_lv_pmos  w=0.6u    l=2u

* bit 1, 2 units a side
XC1P0   tank_p  a1                      cap_cmim      w=2.68u   l=2.68u
XC1N0   tank_n  b1                      cap_cmim      w=2.68u   l=2.68u
XC1P1   tank_p  a1                      cap_cmim      w=2.68u   l=2.68u
XC1N1   tank_n  b1                      cap_cmim      w=2.68u   l=2.68u
XS1     a1      bank1   b1      vss     sg13_lv_nmos  w=3u      l=0.13u
XDA1    a1      bank1   vss     vss     sg13_lv_nmos  w=3u      l=0.13u
XDB1    b1      bank1   vss     vss     sg13_lv_nmos  w=3u      l=0.13u
XUA1    a1      bank1   vdd     vdd     sg13_lv_pmos  w=0.3u    l=2u
XUB1    b1      bank1   vdd     vdd     sg13_lv_pmos  w=0.3u    l=2u

* bit 0, 1 unit a side
XC0P0   tank_p  a0                      cap_cmim      w=2.68u   l=2.68u
XC0N0   tank_n  b0                      cap_cmim      w=2.68u   l=2.68u
XS0     a0      bank0   b0      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA0    a0      bank0   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB0    b0      bank0   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA0    a0      bank0   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB0    b0      bank0   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u

.ends osc_cap_bank
