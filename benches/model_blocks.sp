* model parameters from the blocks: bank bits, inductor and tank loss
* ----------------------------------------------------------------------------
* model_blocks.sp    small-signal runs of the bank, inductor and tank
* ----------------------------------------------------------------------------
* The model bench gives bank, the tank's bank code.
.include $ROOT/ip/osc_inductor.spice
.param bitcode = 0

VDD      vdd      0        {vdd}
VDDH     vddh     0        {vddh}

* ----------------------------------------------------------------------------
* Bank alone, one bit at a time
* ----------------------------------------------------------------------------
VC4      c4       0        {vddh*floor(bitcode/16)}
VC3      c3       0        {vddh*(floor(bitcode/8)-2*floor(bitcode/16))}
VC2      c2       0        {vddh*(floor(bitcode/4)-2*floor(bitcode/8))}
VC1      c1       0        {vddh*(floor(bitcode/2)-2*floor(bitcode/4))}
VC0      c0       0        {vddh*(bitcode-2*floor(bitcode/2))}
VCP      cp       0        dc {vdd} ac 0.5 0
VCN      cn       0        dc {vdd} ac 0.5 180
XBANKC   cp       cn       c4 c3 c2 c1 c0 vdd 0  osc_cap_bank

* ----------------------------------------------------------------------------
* Inductor alone, far end grounded
* ----------------------------------------------------------------------------
VQ       q        0        dc 0 ac 1
XLQ      0        q        0        osc_inductor

* ----------------------------------------------------------------------------
* Tank with the macro, en low
* ----------------------------------------------------------------------------
* With en low every tail switch is open, so the pair carries no current and
* the loss read here is the tank's own: inductors, bank, buffer and detector
* with det_en low, and the macro's wiring.
.include $ROOT/benches/bias_block.inc
VOFF     off      0        0
VB4      b4       0        {vddh*floor(bank/16)}
VB3      b3       0        {vddh*(floor(bank/8)-2*floor(bank/16))}
VB2      b2       0        {vddh*(floor(bank/4)-2*floor(bank/8))}
VB1      b1       0        {vddh*(floor(bank/2)-2*floor(bank/4))}
VB0      b0       0        {vddh*(bank-2*floor(bank/2))}
XLP      vdd      tank_p   0        osc_inductor
XLN      vdd      tank_n   0        osc_inductor
XANA     vdd vddh 0 iref off tank_p tank_n b4 b3 b2 b1 b0
+        lo_p lo_n off off off off off off off off comp  osc_analog

* fine bank at code 32 and prescaler off, as with fll_en low
.param trim_fine  = 32
.param trim_count = 0
.include $ROOT/benches/tank_trim.inc

CLP      lo_p     0        50f
CLN      lo_n     0        50f
CCMP     comp     0        5f
IDRIVE   tank_n   tank_p   dc 0 ac 1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Bank capacitance a side, code 0 and each bit
* ----------------------------------------------------------------------------
let codes = vector(6)
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let side = vector(6)
let index = 0
while index < 6
  let wanted = codes[index]
  alterparam bitcode = $&wanted
  reset
  ac lin 1 1.5e9 1.5e9
  let side[index] = 2 * imag(-i(VCP)) / (2 * pi * 1.5e9)
  let index = index + 1
end
let c_bank0 = side[0]
let c_bit0 = side[1] - side[0]
let c_bit1 = side[2] - side[0]
let c_bit2 = side[3] - side[0]
let c_bit3 = side[4] - side[0]
let c_bit4 = side[5] - side[0]
echo "c_bank0 = $&c_bank0"
echo "c_bit0 = $&c_bit0"
echo "c_bit1 = $&c_bit1"
echo "c_bit2 = $&c_bit2"
echo "c_bit3 = $&c_bit3"
echo "c_bit4 = $&c_bit4"

* ----------------------------------------------------------------------------
* Inductance and tank loss
* ----------------------------------------------------------------------------
* The shunt branches lie 318 kOhm away at 10 MHz, so the series inductance
* reads within 0.1 % there. The tank's loss is the real part of its
* differential admittance, read from 1.2 to 1.9 GHz in 10 MHz steps, since
* the inductor's series loss moves it by 3 % across 50 MHz.
ac lin 1 10e6 10e6
let z_low = -1 / i(VQ)
let inductance = imag(z_low) / (2 * pi * 10e6)
echo "inductance = $&inductance"
ac lin 71 1.2e9 1.9e9
let r_diff = 1 / real(1 / (v(tank_p) - v(tank_n)))
let index = 0
while index < 71
  let value = r_diff[index]
  echo "r_diff_$&index = $&value"
  let index = index + 1
end

.endc
.end
