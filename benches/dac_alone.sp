* tail DAC alone, current per code into the core at rest
* ----------------------------------------------------------------------------
* dac_alone.sp    drawn tail DAC, current steps over all codes
* ----------------------------------------------------------------------------
.include $ROOT/ip/osc_core.spice
.param code = 0

* switch gates at vddh levels, base switch on
VS4      s4       0        {vddh*floor(code/16)}
VS3      s3       0        {vddh*(floor(code/8)-2*floor(code/16))}
VS2      s2       0        {vddh*(floor(code/4)-2*floor(code/8))}
VS1      s1       0        {vddh*(floor(code/2)-2*floor(code/4))}
VS0      s0       0        {vddh*(code-2*floor(code/2))}
VSB      sb       0        {vddh}
VDDH     vddh     0        {vddh}

* iref of the bandgap-over-rsil kind, 10 uA nominal
VBG      bg       0        0.6
XRBG     bg       bgs      0        rsil     w=0.5u   l=428u
VBGS     bgs      0        0
FREF     vddh     iref     VBGS     0.1
RREF     vddh     iref     10meg

* core with both tank nodes at vdd, as the inductors hold them at DC
VDD      vdd      0        {vdd}
XCORE    vdd      vdd      tail     0        osc_core
XDAC     tail     iref     nbias    s4 s3 s2 s1 s0 sb 0  osc_tail_dac

.control
set num_threads=1
let current = vector(32)
let index = 0
while index < 32
  alterparam code = $&index
  reset
  op
  let current[index] = -i(VDD)
  let index = index + 1
end

* steps relative to the lower code
let step = vector(31)
let index = 0
while index < 31
  let step[index] = (current[index+1]/current[index]-1)*100
  let index = index + 1
end
let base = current[0]*1e6
let full = current[31]*1e6
let largest = vecmax(step)
let smallest = vecmin(step)
echo "i_base_ua = $&base"
echo "i_full_ua = $&full"
echo "step_max_pct = $&largest"
echo "step_min_pct = $&smallest"
.endc
.end
