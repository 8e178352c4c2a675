* ----------------------------------------------------------------------------
* osc_tail_dac.spice    5-bit binary tail current DAC with base
* ----------------------------------------------------------------------------
* Typed out by ip/write_dac.py, which holds the sizes.

.subckt osc_tail_dac tail iref nbias sw4 sw3 sw2 sw1 sw0 sw_base vss

* iref diode, four units, RF filter on nbias
* Each unit carries 2.5 uA at IC near 5 (gm/ID near 11), because the
* diode's error moves the detector threshold and is not calibrated out.
XD0    iref   nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XD1    iref   nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XD2    iref   nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XD3    iref   nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XRF     iref   nbias   vss         rsil          w=1u    l=40u
XCF     nbias  vss                cap_cmim      w=20u   l=20u

* base, 35 units, 87.5 uA
* below the least current needed, cold with fast passives
XB0    db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB1    db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB2    db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB3    db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB4    db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB5    db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB6    db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB7    db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB8    db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB9    db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB10   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB11   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB12   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB13   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB14   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB15   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB16   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB17   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB18   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB19   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB20   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB21   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB22   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB23   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB24   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB25   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB26   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB27   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB28   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB29   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB30   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB31   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB32   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB33   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XB34   db     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XSB     tail   sw_base db     vss  sg13_lv_nmos  w=20u   l=0.13u ng=4

* bit 4, 48 units, 120 uA
X4U0   d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U1   d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U2   d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U3   d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U4   d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U5   d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U6   d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U7   d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U8   d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U9   d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U10  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U11  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U12  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U13  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U14  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U15  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U16  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U17  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U18  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U19  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U20  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U21  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U22  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U23  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U24  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U25  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U26  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U27  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U28  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U29  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U30  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U31  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U32  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U33  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U34  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U35  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U36  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U37  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U38  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U39  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U40  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U41  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U42  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U43  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U44  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U45  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U46  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X4U47  d4     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XS4     tail   sw4     d4     vss  sg13_lv_nmos  w=16u   l=0.13u ng=4

* bit 3, 24 units, 60 uA
X3U0   d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U1   d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U2   d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U3   d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U4   d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U5   d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U6   d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U7   d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U8   d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U9   d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U10  d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U11  d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U12  d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U13  d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U14  d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U15  d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U16  d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U17  d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U18  d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U19  d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U20  d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U21  d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U22  d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X3U23  d3     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XS3     tail   sw3     d3     vss  sg13_lv_nmos  w=8u    l=0.13u ng=2

* bit 2, 12 units, 30 uA
X2U0   d2     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X2U1   d2     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X2U2   d2     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X2U3   d2     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X2U4   d2     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X2U5   d2     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X2U6   d2     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X2U7   d2     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X2U8   d2     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X2U9   d2     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X2U10  d2     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X2U11  d2     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XS2     tail   sw2     d2     vss  sg13_lv_nmos  w=4u    l=0.13u ng=1

* bit 1, 6 units, 15 uA
X1U0   d1     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X1U1   d1     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X1U2   d1     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X1U3   d1     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X1U4   d1     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X1U5   d1     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XS1     tail   sw1     d1     vss  sg13_lv_nmos  w=2u    l=0.13u ng=1

* bit 0, 3 units, 7.5 uA
X0U0   d0     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X0U1   d0     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
X0U2   d0     nbias   vss    vss  sg13_lv_nmos  w=1u    l=2u    ng=1
XS0     tail   sw0     d0     vss  sg13_lv_nmos  w=1u    l=0.13u ng=1

.ends osc_tail_dac
