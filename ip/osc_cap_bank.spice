* ----------------------------------------------------------------------------
* osc_cap_bank.spice    5-bit binary MIM bank across the tank
* ----------------------------------------------------------------------------
* Typed out by ip/write_bank.py, which holds the sizes.

.subckt osc_cap_bank tank_p tank_n bank4 bank3 bank2 bank1 bank0 vdd vss

* fixed part, 20 units across the tank
* Half of the units face each way, so both tank nodes carry the same
* bottom-plate load.
XCX0    tank_p  tank_n                  cap_cmim      w=2.6u    l=2.6u
XCX1    tank_p  tank_n                  cap_cmim      w=2.6u    l=2.6u
XCX2    tank_p  tank_n                  cap_cmim      w=2.6u    l=2.6u
XCX3    tank_p  tank_n                  cap_cmim      w=2.6u    l=2.6u
XCX4    tank_p  tank_n                  cap_cmim      w=2.6u    l=2.6u
XCX5    tank_p  tank_n                  cap_cmim      w=2.6u    l=2.6u
XCX6    tank_p  tank_n                  cap_cmim      w=2.6u    l=2.6u
XCX7    tank_p  tank_n                  cap_cmim      w=2.6u    l=2.6u
XCX8    tank_p  tank_n                  cap_cmim      w=2.6u    l=2.6u
XCX9    tank_p  tank_n                  cap_cmim      w=2.6u    l=2.6u
XCY0    tank_n  tank_p                  cap_cmim      w=2.6u    l=2.6u
XCY1    tank_n  tank_p                  cap_cmim      w=2.6u    l=2.6u
XCY2    tank_n  tank_p                  cap_cmim      w=2.6u    l=2.6u
XCY3    tank_n  tank_p                  cap_cmim      w=2.6u    l=2.6u
XCY4    tank_n  tank_p                  cap_cmim      w=2.6u    l=2.6u
XCY5    tank_n  tank_p                  cap_cmim      w=2.6u    l=2.6u
XCY6    tank_n  tank_p                  cap_cmim      w=2.6u    l=2.6u
XCY7    tank_n  tank_p                  cap_cmim      w=2.6u    l=2.6u
XCY8    tank_n  tank_p                  cap_cmim      w=2.6u    l=2.6u
XCY9    tank_n  tank_p                  cap_cmim      w=2.6u    l=2.6u

* switched units
* Every unit carries its own switch and pulls, so each bit sees the same
* parasitic per unit. With one pull pair and one multi-finger switch per
* bit, the small bits carried more parasitic per unit, and the step from
* 15 to 16 was 1.6 LSB.
* The pull-downs share the switch's diffusions in the layout, so they take
* its width. The pull-ups are long and narrow because a stronger one loads
* the off node through its channel and lowers the bank's Q at low codes.

* bit 4, 16 units a side
XC4P0   tank_p  a4                      cap_cmim      w=2.6u    l=2.6u
XC4N0   tank_n  b4                      cap_cmim      w=2.6u    l=2.6u
XS4U0   a4      bank4   b4      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA4U0  a4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB4U0  b4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA4U0  a4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB4U0  b4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC4P1   tank_p  a4                      cap_cmim      w=2.6u    l=2.6u
XC4N1   tank_n  b4                      cap_cmim      w=2.6u    l=2.6u
XS4U1   a4      bank4   b4      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA4U1  a4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB4U1  b4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA4U1  a4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB4U1  b4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC4P2   tank_p  a4                      cap_cmim      w=2.6u    l=2.6u
XC4N2   tank_n  b4                      cap_cmim      w=2.6u    l=2.6u
XS4U2   a4      bank4   b4      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA4U2  a4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB4U2  b4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA4U2  a4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB4U2  b4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC4P3   tank_p  a4                      cap_cmim      w=2.6u    l=2.6u
XC4N3   tank_n  b4                      cap_cmim      w=2.6u    l=2.6u
XS4U3   a4      bank4   b4      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA4U3  a4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB4U3  b4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA4U3  a4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB4U3  b4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC4P4   tank_p  a4                      cap_cmim      w=2.6u    l=2.6u
XC4N4   tank_n  b4                      cap_cmim      w=2.6u    l=2.6u
XS4U4   a4      bank4   b4      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA4U4  a4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB4U4  b4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA4U4  a4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB4U4  b4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC4P5   tank_p  a4                      cap_cmim      w=2.6u    l=2.6u
XC4N5   tank_n  b4                      cap_cmim      w=2.6u    l=2.6u
XS4U5   a4      bank4   b4      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA4U5  a4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB4U5  b4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA4U5  a4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB4U5  b4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC4P6   tank_p  a4                      cap_cmim      w=2.6u    l=2.6u
XC4N6   tank_n  b4                      cap_cmim      w=2.6u    l=2.6u
XS4U6   a4      bank4   b4      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA4U6  a4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB4U6  b4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA4U6  a4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB4U6  b4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC4P7   tank_p  a4                      cap_cmim      w=2.6u    l=2.6u
XC4N7   tank_n  b4                      cap_cmim      w=2.6u    l=2.6u
XS4U7   a4      bank4   b4      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA4U7  a4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB4U7  b4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA4U7  a4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB4U7  b4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC4P8   tank_p  a4                      cap_cmim      w=2.6u    l=2.6u
XC4N8   tank_n  b4                      cap_cmim      w=2.6u    l=2.6u
XS4U8   a4      bank4   b4      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA4U8  a4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB4U8  b4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA4U8  a4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB4U8  b4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC4P9   tank_p  a4                      cap_cmim      w=2.6u    l=2.6u
XC4N9   tank_n  b4                      cap_cmim      w=2.6u    l=2.6u
XS4U9   a4      bank4   b4      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA4U9  a4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB4U9  b4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA4U9  a4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB4U9  b4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC4P10  tank_p  a4                      cap_cmim      w=2.6u    l=2.6u
XC4N10  tank_n  b4                      cap_cmim      w=2.6u    l=2.6u
XS4U10  a4      bank4   b4      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA4U10 a4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB4U10 b4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA4U10 a4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB4U10 b4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC4P11  tank_p  a4                      cap_cmim      w=2.6u    l=2.6u
XC4N11  tank_n  b4                      cap_cmim      w=2.6u    l=2.6u
XS4U11  a4      bank4   b4      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA4U11 a4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB4U11 b4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA4U11 a4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB4U11 b4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC4P12  tank_p  a4                      cap_cmim      w=2.6u    l=2.6u
XC4N12  tank_n  b4                      cap_cmim      w=2.6u    l=2.6u
XS4U12  a4      bank4   b4      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA4U12 a4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB4U12 b4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA4U12 a4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB4U12 b4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC4P13  tank_p  a4                      cap_cmim      w=2.6u    l=2.6u
XC4N13  tank_n  b4                      cap_cmim      w=2.6u    l=2.6u
XS4U13  a4      bank4   b4      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA4U13 a4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB4U13 b4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA4U13 a4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB4U13 b4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC4P14  tank_p  a4                      cap_cmim      w=2.6u    l=2.6u
XC4N14  tank_n  b4                      cap_cmim      w=2.6u    l=2.6u
XS4U14  a4      bank4   b4      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA4U14 a4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB4U14 b4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA4U14 a4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB4U14 b4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC4P15  tank_p  a4                      cap_cmim      w=2.6u    l=2.6u
XC4N15  tank_n  b4                      cap_cmim      w=2.6u    l=2.6u
XS4U15  a4      bank4   b4      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA4U15 a4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB4U15 b4      bank4   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA4U15 a4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB4U15 b4      bank4   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u

* bit 3, 8 units a side
XC3P0   tank_p  a3                      cap_cmim      w=2.6u    l=2.6u
XC3N0   tank_n  b3                      cap_cmim      w=2.6u    l=2.6u
XS3U0   a3      bank3   b3      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA3U0  a3      bank3   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB3U0  b3      bank3   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA3U0  a3      bank3   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB3U0  b3      bank3   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC3P1   tank_p  a3                      cap_cmim      w=2.6u    l=2.6u
XC3N1   tank_n  b3                      cap_cmim      w=2.6u    l=2.6u
XS3U1   a3      bank3   b3      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA3U1  a3      bank3   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB3U1  b3      bank3   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA3U1  a3      bank3   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB3U1  b3      bank3   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC3P2   tank_p  a3                      cap_cmim      w=2.6u    l=2.6u
XC3N2   tank_n  b3                      cap_cmim      w=2.6u    l=2.6u
XS3U2   a3      bank3   b3      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA3U2  a3      bank3   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB3U2  b3      bank3   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA3U2  a3      bank3   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB3U2  b3      bank3   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC3P3   tank_p  a3                      cap_cmim      w=2.6u    l=2.6u
XC3N3   tank_n  b3                      cap_cmim      w=2.6u    l=2.6u
XS3U3   a3      bank3   b3      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA3U3  a3      bank3   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB3U3  b3      bank3   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA3U3  a3      bank3   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB3U3  b3      bank3   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC3P4   tank_p  a3                      cap_cmim      w=2.6u    l=2.6u
XC3N4   tank_n  b3                      cap_cmim      w=2.6u    l=2.6u
XS3U4   a3      bank3   b3      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA3U4  a3      bank3   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB3U4  b3      bank3   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA3U4  a3      bank3   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB3U4  b3      bank3   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC3P5   tank_p  a3                      cap_cmim      w=2.6u    l=2.6u
XC3N5   tank_n  b3                      cap_cmim      w=2.6u    l=2.6u
XS3U5   a3      bank3   b3      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA3U5  a3      bank3   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB3U5  b3      bank3   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA3U5  a3      bank3   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB3U5  b3      bank3   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC3P6   tank_p  a3                      cap_cmim      w=2.6u    l=2.6u
XC3N6   tank_n  b3                      cap_cmim      w=2.6u    l=2.6u
XS3U6   a3      bank3   b3      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA3U6  a3      bank3   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB3U6  b3      bank3   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA3U6  a3      bank3   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB3U6  b3      bank3   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC3P7   tank_p  a3                      cap_cmim      w=2.6u    l=2.6u
XC3N7   tank_n  b3                      cap_cmim      w=2.6u    l=2.6u
XS3U7   a3      bank3   b3      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA3U7  a3      bank3   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB3U7  b3      bank3   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA3U7  a3      bank3   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB3U7  b3      bank3   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u

* bit 2, 4 units a side
XC2P0   tank_p  a2                      cap_cmim      w=2.6u    l=2.6u
XC2N0   tank_n  b2                      cap_cmim      w=2.6u    l=2.6u
XS2U0   a2      bank2   b2      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA2U0  a2      bank2   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB2U0  b2      bank2   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA2U0  a2      bank2   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB2U0  b2      bank2   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC2P1   tank_p  a2                      cap_cmim      w=2.6u    l=2.6u
XC2N1   tank_n  b2                      cap_cmim      w=2.6u    l=2.6u
XS2U1   a2      bank2   b2      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA2U1  a2      bank2   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB2U1  b2      bank2   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA2U1  a2      bank2   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB2U1  b2      bank2   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC2P2   tank_p  a2                      cap_cmim      w=2.6u    l=2.6u
XC2N2   tank_n  b2                      cap_cmim      w=2.6u    l=2.6u
XS2U2   a2      bank2   b2      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA2U2  a2      bank2   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB2U2  b2      bank2   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA2U2  a2      bank2   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB2U2  b2      bank2   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC2P3   tank_p  a2                      cap_cmim      w=2.6u    l=2.6u
XC2N3   tank_n  b2                      cap_cmim      w=2.6u    l=2.6u
XS2U3   a2      bank2   b2      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA2U3  a2      bank2   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB2U3  b2      bank2   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA2U3  a2      bank2   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB2U3  b2      bank2   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u

* bit 1, 2 units a side
XC1P0   tank_p  a1                      cap_cmim      w=2.6u    l=2.6u
XC1N0   tank_n  b1                      cap_cmim      w=2.6u    l=2.6u
XS1U0   a1      bank1   b1      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA1U0  a1      bank1   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB1U0  b1      bank1   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA1U0  a1      bank1   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB1U0  b1      bank1   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XC1P1   tank_p  a1                      cap_cmim      w=2.6u    l=2.6u
XC1N1   tank_n  b1                      cap_cmim      w=2.6u    l=2.6u
XS1U1   a1      bank1   b1      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA1U1  a1      bank1   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB1U1  b1      bank1   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA1U1  a1      bank1   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB1U1  b1      bank1   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u

* bit 0, 1 units a side
XC0P0   tank_p  a0                      cap_cmim      w=2.6u    l=2.6u
XC0N0   tank_n  b0                      cap_cmim      w=2.6u    l=2.6u
XS0U0   a0      bank0   b0      vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDA0U0  a0      bank0   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XDB0U0  b0      bank0   vss     vss     sg13_lv_nmos  w=1.5u    l=0.13u
XUA0U0  a0      bank0   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u
XUB0U0  b0      bank0   vdd     vdd     sg13_lv_pmos  w=0.15u   l=2u

.ends osc_cap_bank
