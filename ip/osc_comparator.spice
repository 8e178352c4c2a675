* ----------------------------------------------------------------------------
* osc_comparator.spice    PMOS-input StrongARM latch with NAND hold latch
* ----------------------------------------------------------------------------
.subckt osc_comparator inp inn clk out vddh vss

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
XMCP1      clk_1      clk        vddh       vddh  sg13_lv_pmos w=1u    l=0.13u ng=1   $ light load on the clock gate
XMCN1      clk_1      clk        vss        vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMCP2      clk_2      clk_1      vddh       vddh  sg13_lv_pmos w=4u    l=0.13u ng=2   $ taper of 4
XMCN2      clk_2      clk_1      vss        vss   sg13_lv_nmos w=2u    l=0.13u ng=1
XMCP3      clk_b      clk_2      vddh       vddh  sg13_lv_pmos w=16u   l=0.13u ng=4   $ tail and reset gates
XMCN3      clk_b      clk_2      vss        vss   sg13_lv_nmos w=8u    l=0.13u ng=4

* ----------------------------------------------------------------------------
* StrongARM core
* ----------------------------------------------------------------------------
* tail
XMTA       tail       clk_b      vddh       vddh  sg13_lv_pmos w=8u    l=0.13u ng=2   $ a switch, under 25 mV drop at eval
XMTB       tail       clk_b      vddh       vddh  sg13_lv_pmos w=8u    l=0.13u ng=2   $ current limit made 0.3 V worse

* input quad
* Each input is two halves on opposite diagonals of the quad. The kit draws
* its 2 nm length mismatch once a device, not by area, so the halves and the
* longer L each cut that term.
XM1A       mid_p      inp        tail       vddh  sg13_lv_pmos w=40u   l=0.5u  ng=8   $ 40 um2 a side, offset
XM1B       mid_p      inp        tail       vddh  sg13_lv_pmos w=40u   l=0.5u  ng=8
XM2A       mid_n      inn        tail       vddh  sg13_lv_pmos w=40u   l=0.5u  ng=8
XM2B       mid_n      inn        tail       vddh  sg13_lv_pmos w=40u   l=0.5u  ng=8

* kickback dummies
* Each input sees a dummy of the same size whose channel is on during reset
* and off during evaluation, the reverse of its input device, so the gate
* charge of the pair is cancelled. The driver is sized so that its edge
* matches the tail edge, because a faster or slower edge leaves a spike.
XMDP       dummy_b    clk_2      vddh       vddh  sg13_lv_pmos w=4u    l=0.13u ng=1   $ edge matched to tail
XMDN       dummy_b    clk_2      vss        vss   sg13_lv_nmos w=2u    l=0.13u ng=1
XMD1A      dummy_b    inp        dummy_b    vddh  sg13_lv_pmos w=40u   l=0.5u  ng=8   $ copy of a pair half
XMD1B      dummy_b    inp        dummy_b    vddh  sg13_lv_pmos w=40u   l=0.5u  ng=8
XMD2A      dummy_b    inn        dummy_b    vddh  sg13_lv_pmos w=40u   l=0.5u  ng=8
XMD2B      dummy_b    inn        dummy_b    vddh  sg13_lv_pmos w=40u   l=0.5u  ng=8

* cross-coupled PMOS
XM3        latch_p    latch_n    mid_p      vddh  sg13_lv_pmos w=8u    l=0.5u  ng=4   $ 4 um2, largest latch share
XM4        latch_n    latch_p    mid_n      vddh  sg13_lv_pmos w=8u    l=0.5u  ng=4

* cross-coupled NMOS
XM5        latch_p    latch_n    vss        vss   sg13_lv_nmos w=4u    l=0.5u  ng=2   $ under 0.1 V/V to input
XM6        latch_n    latch_p    vss        vss   sg13_lv_nmos w=4u    l=0.5u  ng=2

* reset to vss
XMR1       mid_p      clk_b      vss        vss   sg13_lv_nmos w=1u    l=0.13u ng=1   $ settles in under 1 ns
XMR2       mid_n      clk_b      vss        vss   sg13_lv_nmos w=1u    l=0.13u ng=1
XMR3       latch_p    clk_b      vss        vss   sg13_lv_nmos w=1u    l=0.13u ng=1
XMR4       latch_n    clk_b      vss        vss   sg13_lv_nmos w=1u    l=0.13u ng=1

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------
* Both latch nodes rise together to about 0.45 V before they split, so the
* inverters are skewed to a high threshold to ignore that common-mode rise.
XMIP1      reset_b    latch_p    vddh       vddh  sg13_lv_pmos w=2u    l=0.13u ng=1   $ high threshold
XMIN1      reset_b    latch_p    vss        vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMIP2      set_b      latch_n    vddh       vddh  sg13_lv_pmos w=2u    l=0.13u ng=1   $ high threshold
XMIN2      set_b      latch_n    vss        vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* NAND hold latch
* ----------------------------------------------------------------------------
* out
XMSP1      out        set_b      vddh       vddh  sg13_lv_pmos w=1u    l=0.13u ng=1
XMSP2      out        out_b      vddh       vddh  sg13_lv_pmos w=1u    l=0.13u ng=1
XMSN1      out        set_b      set_mid    vss   sg13_lv_nmos w=1u    l=0.13u ng=1
XMSN2      set_mid    out_b      vss        vss   sg13_lv_nmos w=1u    l=0.13u ng=1

* out_b
XMRP1      out_b      reset_b    vddh       vddh  sg13_lv_pmos w=1u    l=0.13u ng=1
XMRP2      out_b      out        vddh       vddh  sg13_lv_pmos w=1u    l=0.13u ng=1
XMRN1      out_b      reset_b    reset_mid  vss   sg13_lv_nmos w=1u    l=0.13u ng=1
XMRN2      reset_mid  out        vss        vss   sg13_lv_nmos w=1u    l=0.13u ng=1

.ends osc_comparator
