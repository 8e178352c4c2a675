* ----------------------------------------------------------------------------
* tank_trim.inc    fine bank and prescaler on a bench's tank
* ----------------------------------------------------------------------------
* The deck sets trim_fine (the fine code) and trim_count (1 powers the
* prescaler's limiter). The IP leaves them at 32 and 0 with fll_en low.
* The limiter is powered 0.2 ns into the run, because the operating point
* of its self-biased stages did not converge at ss_cold.
.include $ROOT/ip/osc_prescaler.spice
.include $ROOT/ip/osc_fine_bank.spice

VTF5     trim_f5  0        {vddh*floor(trim_fine/32)}
VTF4     trim_f4  0        {vddh*(floor(trim_fine/16)-2*floor(trim_fine/32))}
VTF3     trim_f3  0        {vddh*(floor(trim_fine/8)-2*floor(trim_fine/16))}
VTF2     trim_f2  0        {vddh*(floor(trim_fine/4)-2*floor(trim_fine/8))}
VTF1     trim_f1  0        {vddh*(floor(trim_fine/2)-2*floor(trim_fine/4))}
VTF0     trim_f0  0        {vddh*(trim_fine-2*floor(trim_fine/2))}
VTCOUNT  trim_ce  0        pwl(0 0 0.2n 0 0.3n {vddh*trim_count})

XFINE    tank_p   tank_n   trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 vdd 0  osc_fine_bank
XPRE     tank_p   tank_n   trim_ce 0 trim_div trim_s2 trim_s1 trim_s0 vddh 0  osc_prescaler
