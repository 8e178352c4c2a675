* model parameters from the tail DAC: current and pair conductance per code
* ----------------------------------------------------------------------------
* model_dac.sp    tail current and pair conductance at every code
* ----------------------------------------------------------------------------
.param dcode = 0

VDDH     vddh     0        {vddh}

* ----------------------------------------------------------------------------
* Tail DAC into the pair, drains held at vdd
* ----------------------------------------------------------------------------
VBG      bg       0        0.6
XRBG     bg       bgs      0        rsil     w=0.5u   l=428u
VBGS     bgs      0        0
FREF     vddh     iref     VBGS     0.1
RREF     vddh     iref     10meg
VS4      s4       0        {vddh*floor(dcode/16)}
VS3      s3       0        {vddh*(floor(dcode/8)-2*floor(dcode/16))}
VS2      s2       0        {vddh*(floor(dcode/4)-2*floor(dcode/8))}
VS1      s1       0        {vddh*(floor(dcode/2)-2*floor(dcode/4))}
VS0      s0       0        {vddh*(dcode-2*floor(dcode/2))}
VTP      tp       0        dc {vdd} ac 0.5 0
VTN      tn       0        dc {vdd} ac 0.5 180
XCORE    tp       tn       tail     0        osc_core
XDAC     tail     iref     nbias    s4 s3 s2 s1 s0 vddh 0  osc_tail_dac

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Tail current and pair conductance per code
* ----------------------------------------------------------------------------
* g is the pair's differential conductance at 1.5 GHz, negative.
let index = 0
while index < 32
  alterparam dcode = $&index
  reset
  op
  let current = -i(VTP) - i(VTN)
  echo "i_code_$&index = $&current"
  ac lin 1 1.5e9 1.5e9
  let conductance = real(-i(VTP))
  echo "g_code_$&index = $&conductance"
  let index = index + 1
end
.endc
.end
