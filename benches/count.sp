LO count of the window counter over two windows, prescaler on and off
* ----------------------------------------------------------------------------
* count.sp    prescaler and window counter on the running tank
* ----------------------------------------------------------------------------
.include $ROOT/ip/osc_inductor.spice
.include $ROOT/ip/osc_prescaler.spice
.include $ROOT/ip/osc_fine_bank.spice

* The tail codes are the ones that whole calibrates at tt, ss_cold and
* ff_hot, told apart here by vdd. The reference runs at 80 MHz, four
* times clk_ref, so that the two 8-period windows take a quarter of the
* run; the count does not depend on the reference's period, and the
* window still closes 12.5 ns before it is read, several times the 2 ns
* that the prescaler's gate takes to close. The second window's reference
* edges come half a divider period (four LO cycles) later than the
* first's.
.param tail_code = {vdd < 0.76 ? 5 : (vdd > 0.84 ? 14 : 8)}
.param bank_code = 16
.param period    = 12.5n
.param shift     = 2.667n
.param tjump     = {period/2 + 10.75*period}
.param kick      = 4.2m
.csparam tstop   = {period/2 + 20*period + shift + 32n}

* ----------------------------------------------------------------------------
* Supplies and bias block
* ----------------------------------------------------------------------------
VDD      vdd      0        {vdd}
VDDH     vddh     0        {vddh}
.include $ROOT/benches/bias_block.inc

* ----------------------------------------------------------------------------
* Tank at the preset codes
* ----------------------------------------------------------------------------
XLP      vdd      tank_p   0        osc_inductor
XLN      vdd      tank_n   0        osc_inductor
XCORE    tank_p   tank_n   tail     0        osc_core
XBANK    tank_p   tank_n   b4 b3 b2 b1 b0 vdd 0  osc_cap_bank
XDAC     tail     iref     nbias    s4 s3 s2 s1 s0 vddh 0  osc_tail_dac
XFINE    tank_p   tank_n   vddh 0 0 0 0 0  vdd  0  osc_fine_bank
XPRE     tank_p   tank_n   count_en window div state2 state1 state0 vddh 0  osc_prescaler

VB4      b4       0        {vddh*floor(bank_code/16)}
VB3      b3       0        {vddh*(floor(bank_code/8)-2*floor(bank_code/16))}
VB2      b2       0        {vddh*(floor(bank_code/4)-2*floor(bank_code/8))}
VB1      b1       0        {vddh*(floor(bank_code/2)-2*floor(bank_code/4))}
VB0      b0       0        {vddh*(bank_code-2*floor(bank_code/2))}
VS4      s4       0        {vddh*floor(tail_code/16)}
VS3      s3       0        {vddh*(floor(tail_code/8)-2*floor(tail_code/16))}
VS2      s2       0        {vddh*(floor(tail_code/4)-2*floor(tail_code/8))}
VS1      s1       0        {vddh*(floor(tail_code/2)-2*floor(tail_code/4))}
VS0      s0       0        {vddh*(tail_code-2*floor(tail_code/2))}

* kick near the final amplitude
IKICK    tank_n   tank_p   pwl(0 0 1n 0 1.005n {kick} 1.025n {kick} 1.03n 0)

* ----------------------------------------------------------------------------
* Reference clock and reset
* ----------------------------------------------------------------------------
VCLKA    clk_a    0        pulse(0 {vddh} {period/2} 0.2n 0.2n {period/2-0.2n} {period})
VCLKB    clk_b    0        pulse(0 {vddh} {period/2+shift} 0.2n 0.2n {period/2-0.2n} {period})
BCLK     clk_s    0        v = time < {tjump} ? v(clk_a) : v(clk_b)
RCLK     clk_s    clk_ref  100
VRST     rst_n    0        pwl(0 0 2n 0 2.2n {vddh})

* ----------------------------------------------------------------------------
* Kit cells at the logic's edge
* ----------------------------------------------------------------------------
Xdiv_in    div_cell    div         vddh 0  sg13g2_buf_1
Xstate2_in state2_cell state2      vddh 0  sg13g2_buf_1
Xstate1_in state1_cell state1      vddh 0  sg13g2_buf_1
Xstate0_in state0_cell state0      vddh 0  sg13g2_buf_1
Xcount_out count_en    count_core  vddh 0  sg13g2_buf_1
Xwindow    window      window_core vddh 0  sg13g2_buf_1
Xclk_in    clk_cell    clk_ref     vddh 0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Counter in Icarus
* ----------------------------------------------------------------------------
Ato_logic  [clk_cell rst_n div_cell state2_cell state1_cell state0_cell]
+          [d_clk d_rst_n d_div d_state2 d_state1 d_state0]  to_logic
Alogic     [d_clk d_rst_n d_div d_state2 d_state1 d_state0]
+          [d_count_en d_window d_ready d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3
+          d_c2 d_c1 d_c0]  counter_logic
Afrom_logic [d_count_en d_window d_ready d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3
+          d_c2 d_c1 d_c0]
+          [count_core window_core ready c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+          from_logic

.model counter_logic  d_cosim     simulation="ivlng"
+      sim_args=["$ROOT/build/logic/count_cosim.vvp"]  delay=50p
.model to_logic       adc_bridge  in_low={vddh/2}  in_high={vddh/2}
+      rise_delay=30p  fall_delay=30p
.model from_logic     dac_bridge  out_low=0  out_high={vddh}
+      out_undef={vddh/2}  t_rise=60p  t_fall=60p

* wire loads
CWC      clk_cell    0  2f
CWW      window_core 0  2f
CWE      count_core  0  2f
CWR      ready       0  2f
CWB11    c11 0 1f
CWB10    c10 0 1f
CWB9     c9  0 1f
CWB8     c8  0 1f
CWB7     c7  0 1f
CWB6     c6  0 1f
CWB5     c5  0 1f
CWB4     c4  0 1f
CWB3     c3  0 1f
CWB2     c2  0 1f
CWB1     c1  0 1f
CWB0     c0  0 1f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* A transient step of 5 ps reads the tank about 0.02 % low.
.options method=trap reltol=1e-3 maxstep=5p abstol=1e-10 vntol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tank_p) v(tank_n) v(clk_ref) v(window) v(count_en) v(ready) v(vddh)
+ v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 5p $&tstop
let tank = v(tank_p) - v(tank_n)
wrdata count.txt tank v(clk_ref) v(window) v(count_en) v(ready) v(vddh)
+ v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
