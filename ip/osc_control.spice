* ----------------------------------------------------------------------------
* osc_control.spice    calibration logic with its kit-cell boundary
* ----------------------------------------------------------------------------
.subckt osc_control clk_ref rst_n en pd comp code4 code3 code2 code1 code0 det_en
+ tail4 tail3 tail2 tail1 tail0 cal_done
+ fll_en track target11 target10 target9 target8 target7 target6 target5 target4
+ target3 target2 target1 target0 preset4 preset3 preset2 preset1 preset0
+ div state2 state1 state0 bank4 bank3 bank2 bank1 bank0
+ fine5 fine4 fine3 fine2 fine1 fine0 count_en window locked
+ bank_out4 bank_out3 bank_out2 bank_out1 bank_out0
+ fine_out5 fine_out4 fine_out3 fine_out2 fine_out1 fine_out0 vddh vss

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
Xrst_in    rst_cell    rst_n       vddh vss  sg13g2_buf_1
Xen_in     en_cell     en          vddh vss  sg13g2_buf_1
Xpd_in     pd_cell     pd          vddh vss  sg13g2_buf_1
Xcomp_in   comp_cell   comp        vddh vss  sg13g2_buf_1
Xdiv_in    div_cell    div         vddh vss  sg13g2_buf_1
Xstate2_in state2_cell state2      vddh vss  sg13g2_buf_1
Xstate1_in state1_cell state1      vddh vss  sg13g2_buf_1
Xstate0_in state0_cell state0      vddh vss  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Clock gate
* ----------------------------------------------------------------------------
Xlogic_cg  clk_logic   clk_ref     logic_gate  vddh vss  sg13g2_lgcp_1

* ----------------------------------------------------------------------------
* Logic in Icarus
* ----------------------------------------------------------------------------
* The .vvp path goes through $ROOT, which signoff resolves only in a file
* that a deck includes, so this file is included and never listed as a cell.
* The static pins (fll_en, track, target and the bank preset) reach the
* logic's own input cells, so they have no buffer here.
Ato_logic  [clk_logic rst_cell en_cell pd_cell comp_cell fll_en track
+          target11 target10 target9 target8 target7 target6 target5 target4
+          target3 target2 target1 target0 preset4 preset3 preset2 preset1 preset0
+          div_cell state2_cell state1_cell state0_cell]
+          [d_clk d_rst_n d_en d_pd d_comp d_fll_en d_track
+          d_target11 d_target10 d_target9 d_target8 d_target7 d_target6 d_target5 d_target4
+          d_target3 d_target2 d_target1 d_target0 d_preset4 d_preset3 d_preset2 d_preset1
+          d_preset0 d_div d_state2 d_state1 d_state0]  osc_control_to_logic
Alogic     [d_clk d_rst_n d_en d_pd d_comp d_fll_en d_track
+          d_target11 d_target10 d_target9 d_target8 d_target7 d_target6 d_target5 d_target4
+          d_target3 d_target2 d_target1 d_target0 d_preset4 d_preset3 d_preset2 d_preset1
+          d_preset0 d_div d_state2 d_state1 d_state0]
+          [d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_det_en d_cal_done d_gate
+          d_bank4 d_bank3 d_bank2 d_bank1 d_bank0 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1
+          d_fine0 d_count_en d_window d_locked]  osc_control_logic
Afrom_logic [d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_det_en d_cal_done d_gate
+          d_bank4 d_bank3 d_bank2 d_bank1 d_bank0 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1
+          d_fine0 d_count_en d_window d_locked]
+          [code4_core code3_core code2_core code1_core code0_core det_core done_core logic_gate
+          bank4 bank3 bank2 bank1 bank0 fine5 fine4 fine3 fine2 fine1 fine0
+          count_core window_core locked]
+          osc_control_from_logic
Areadback  [d_bank4 d_bank3 d_bank2 d_bank1 d_bank0 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1
+          d_fine0]
+          [bank_out4 bank_out3 bank_out2 bank_out1 bank_out0 fine_out5 fine_out4 fine_out3
+          fine_out2 fine_out1 fine_out0]  osc_control_from_logic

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

* frequency calibration outputs
* The bank and fine codes reach the kit cells at the macro's bank pins and
* in the fine bank, and locked and the read-back pins leave the logic
* through its own output cells.
Xcount_out count_en    count_core  vddh vss  sg13g2_buf_1
Xwindow    window      window_core vddh vss  sg13g2_buf_1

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
Cw_div     div_cell    vss  2f       $ estimate
Cw_window  window      vss  3f       $ estimate, to the prescaler's retiming

.ends osc_control
