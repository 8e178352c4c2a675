amplitude step at the code that the search settles on
* ----------------------------------------------------------------------------
* step.sp    differential amplitude of adjacent tail codes near the trip
* ----------------------------------------------------------------------------
* The search keeps the largest code whose amplitude is below the target and
* adds one. This bench runs the same search on the tank, one run a trial,
* against a fixed target of 187.5 mV (target below), the middle of the loop
* trip's 185 to 190 mV, and prints the settled code, the amplitudes of the
* two codes of its step and the step between them. det_en is high, as
* during the search, so the detector loads the tank as it does when the
* comparator decides.
.include $ROOT/ip/osc_inductor.spice

.param code   = 16
.param bank   = 17                 $ bank code that the model picks at tt
.param rbit   = 100

* ----------------------------------------------------------------------------
* Supplies and bias block
* ----------------------------------------------------------------------------
VDD      vdd      0        {vdd}
VDDH     vddh     0        {vddh}
.include $ROOT/benches/bias_block.inc

* ----------------------------------------------------------------------------
* Tail and bank codes as logic levels
* ----------------------------------------------------------------------------
VS4      s4_s     0        {vddh*floor(code/16)}
VS3      s3_s     0        {vddh*(floor(code/8)-2*floor(code/16))}
VS2      s2_s     0        {vddh*(floor(code/4)-2*floor(code/8))}
VS1      s1_s     0        {vddh*(floor(code/2)-2*floor(code/4))}
VS0      s0_s     0        {vddh*(code-2*floor(code/2))}
RS4      s4_s     code4    {rbit}
RS3      s3_s     code3    {rbit}
RS2      s2_s     code2    {rbit}
RS1      s1_s     code1    {rbit}
RS0      s0_s     code0    {rbit}
VB4      b4       0        {vddh*floor(bank/16)}
VB3      b3       0        {vddh*(floor(bank/8)-2*floor(bank/16))}
VB2      b2       0        {vddh*(floor(bank/4)-2*floor(bank/8))}
VB1      b1       0        {vddh*(floor(bank/2)-2*floor(bank/4))}
VB0      b0       0        {vddh*(bank-2*floor(bank/2))}

* ----------------------------------------------------------------------------
* Macro, inductors and loads, comparator clock held low
* ----------------------------------------------------------------------------
XLP      vdd      tank_p   0        osc_inductor
XLN      vdd      tank_n   0        osc_inductor
VPD      pd       0        0
VEN      en       0        {vddh}
VCLK     clk_ref  0        0
XANA     vdd vddh 0 iref pd tank_p tank_n b4 b3 b2 b1 b0
+        lo_p lo_n clk_ref en det_en code4 code3 code2 code1 code0 comp  osc_analog

* fine bank at code 32 and prescaler off, as with fll_en low
.param trim_fine  = 32
.param trim_count = 0
.include $ROOT/benches/tank_trim.inc

CLP      lo_p     0        50f
CLN      lo_n     0        50f
CCMP     comp     0        5f
Venable  enable_s 0        {vddh}
Renable  enable_s enable_in 100
Xenable  det_en   enable_in vddh    0        sg13g2_buf_1

* 1 mV differential imbalance at the start
IKICK    tank_n   tank_p   pwl(0 0 1n 0 1.005n 28u 1.025n 28u 1.03n 0)

.options method=trap reltol=1e-3 maxstep=20p

.control
set num_threads=1
save v(tank_p) v(tank_n)

* ----------------------------------------------------------------------------
* Amplitude of one code
* ----------------------------------------------------------------------------
* A run starts the tank from the kick at the given code and reads the peak
* from 70 to 90 ns, more than four start-up times after the kick. Read from
* 180 to 200 ns at ff_hot, codes 11 and 12 gave the same peak within 0.2 %.
let amp_of = vector(32) * 0 - 1
let target = 187.5

* ----------------------------------------------------------------------------
* The search, one run a trial, then the codes of the step
* ----------------------------------------------------------------------------
* Passes 0 to 4 are the search's trials. After them the settled code is set
* as the logic sets it: the largest code below the target plus one, or 0
* when code 0 also reaches the target. Passes 5 to 7 run the codes of the
* step that no trial ran: the one below the settled code and the settled
* code, or codes 0 and 1 where the search ends at 0.
let below = 0
let bit = 16
let pass = 0
while pass lt 8
  if pass lt 5
    let wanted = below + bit
  end
  if pass eq 5
    let settled = below + 1
    if settled gt 31
      let settled = 31
    end
    let zero_check = below eq 0
    let lower = settled - 1
    let upper = settled
    let wanted = lower
  end
  if pass eq 6
    let wanted = upper
  end
  if pass eq 7
    let wanted = lower
    if zero_check
      let wanted = 0
    end
  end
  if amp_of[wanted] lt 0
    set wanted_text = "$&wanted"
    alterparam code = $wanted_text
    reset
    tran 20p 90n
    let diff = v(tank_p) - v(tank_n)
    meas tran diff_pp pp diff from=70n to=90n > /dev/null
    set amp_text = "$&diff_pp"
    destroy all
    setplot const
    let amp_of[wanted] = $amp_text / 2 * 1000
  end
  if pass lt 5
    if amp_of[wanted] lt target
      let below = wanted
    end
    let bit = floor(bit / 2)
  end
  let pass = pass + 1
end
if zero_check
  if amp_of[0] ge target
    let settled = 0
  end
end

let amp_lower = amp_of[lower]
let amp_upper = amp_of[upper]
let step = (amp_upper / amp_lower - 1) * 100
echo "settled_code = $&settled"
echo "amp_lower_mv = $&amp_lower"
echo "amp_upper_mv = $&amp_upper"
echo "amp_step_pct = $&step"
.endc
.end
