* ----------------------------------------------------------------------------
* osc_control.spice    calibration logic with its kit-cell boundary
* ----------------------------------------------------------------------------
.subckt osc_control clk_ref rst_n en pd comp code4 code3 code2 code1 code0 det_en
+ tail4 tail3 tail2 tail1 tail0 cal_done vddh vss

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
Xrst_in    rst_cell    rst_n       vddh vss  sg13g2_buf_1
Xen_in     en_cell     en          vddh vss  sg13g2_buf_1
Xpd_in     pd_cell     pd          vddh vss  sg13g2_buf_1
Xcomp_in   comp_cell   comp        vddh vss  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Clock gate
* ----------------------------------------------------------------------------
Xlogic_cg  clk_logic   clk_ref     logic_gate  vddh vss  sg13g2_lgcp_1

* ----------------------------------------------------------------------------
* Logic in Icarus
* ----------------------------------------------------------------------------
* The .vvp path goes through $ROOT, which signoff resolves only in a file
* that a deck includes, so this file is included and never listed as a cell.
Ato_logic  [clk_logic rst_cell en_cell pd_cell comp_cell]
+          [d_clk d_rst_n d_en d_pd d_comp]  osc_control_to_logic
Alogic     [d_clk d_rst_n d_en d_pd d_comp]
+          [d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_det_en d_cal_done d_gate]
+          osc_control_logic
Afrom_logic [d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_det_en d_cal_done d_gate]
+          [code4_core code3_core code2_core code1_core code0_core det_core done_core logic_gate]
+          osc_control_from_logic

.model osc_control_logic       d_cosim     simulation="ivlng"
+      sim_args=["$ROOT/build/logic/osc_sar.vvp"]  delay=50p
.model osc_control_to_logic    adc_bridge  in_low={vddh/2}  in_high={vddh/2}
+      rise_delay=30p  fall_delay=30p
.model osc_control_from_logic  dac_bridge  out_low=0  out_high={vddh}
+      out_undef={vddh/2}  t_rise=60p  t_fall=60p

* ----------------------------------------------------------------------------
* Outputs to the macro and read-back
* ----------------------------------------------------------------------------
Xdet_out   det_en      det_core    vddh vss  sg13g2_buf_1
Xcode4     code4       code4_core  vddh vss  sg13g2_buf_1
Xcode3     code3       code3_core  vddh vss  sg13g2_buf_1
Xcode2     code2       code2_core  vddh vss  sg13g2_buf_1
Xcode1     code1       code1_core  vddh vss  sg13g2_buf_1
Xcode0     code0       code0_core  vddh vss  sg13g2_buf_1
Xtail4     tail4       code4_core  vddh vss  sg13g2_buf_1
Xtail3     tail3       code3_core  vddh vss  sg13g2_buf_1
Xtail2     tail2       code2_core  vddh vss  sg13g2_buf_1
Xtail1     tail1       code1_core  vddh vss  sg13g2_buf_1
Xtail0     tail0       code0_core  vddh vss  sg13g2_buf_1
Xdone_out  cal_done    done_core   vddh vss  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_en      en_cell     vss  2f       $ estimate
Cw_clk     clk_logic   vss  2f       $ estimate
Cw_det     det_en      vss  3f       $ estimate, clock gate and pin
Cw_code4   code4_core  vss  2f       $ estimate
Cw_code3   code3_core  vss  2f       $ estimate
Cw_code2   code2_core  vss  2f       $ estimate
Cw_code1   code1_core  vss  2f       $ estimate
Cw_code0   code0_core  vss  2f       $ estimate

.ends osc_control
