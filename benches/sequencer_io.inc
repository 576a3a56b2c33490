* sar_sequencer in d_cosim: clock, reset, decision and start in, switch controls and results out
* The deck drives start (tied to vdd for back-to-back conversions).
* The input vector is listed most significant bit first, the outputs in the wrapper's order
.model sequencer d_cosim simulation="$ROOT/build/cosim/sar_sequencer_cosim.so"
.model to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p
.model to_switch dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1e-15
.model to_readout dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p input_load=1e-15

abridge_in [clk rst_n comp start] [clk_q rst_n_q comp_q start_q] to_logic

aseq [start_q comp_q rst_n_q clk_q]
+ [sample_q sample_b_q cm_q cm_b_q iso_q iso_b_q hold_q hold_b_q latch_q
+  drvp_b0_q drvp_b1_q drvp_b2_q drvp_b3_q drvp_b4_q drvp_b5_q drvp_b6_q drvp_b7_q drvp_b8_q drvp_b9_q drvp_b10_q
+  drvn_b0_q drvn_b1_q drvn_b2_q drvn_b3_q drvn_b4_q drvn_b5_q drvn_b6_q drvn_b7_q drvn_b8_q drvn_b9_q drvn_b10_q
+  calp_up_b0_q calp_up_b1_q calp_up_b2_q calp_up_b3_q calp_up_b4_q
+  calp_down0_q calp_down1_q calp_down2_q calp_down3_q calp_down4_q
+  caln_up_b0_q caln_up_b1_q caln_up_b2_q caln_up_b3_q caln_up_b4_q
+  caln_down0_q caln_down1_q caln_down2_q caln_down3_q caln_down4_q
+  lsbp_up_b_q lsbp_down_q lsbn_up_b_q lsbn_down_q
+  data0_q data1_q data2_q data3_q data4_q data5_q data6_q data7_q data8_q data9_q
+  valid_q cal_done_q trim0_q trim1_q trim2_q trim3_q trim4_q
+  cal_a0_q cal_a1_q cal_a2_q cal_a3_q cal_a4_q cal_b0_q cal_b1_q cal_b2_q cal_b3_q cal_b4_q] sequencer

abridge_out
+ [sample_q sample_b_q cm_q cm_b_q iso_q iso_b_q hold_q hold_b_q latch_q
+  drvp_b0_q drvp_b1_q drvp_b2_q drvp_b3_q drvp_b4_q drvp_b5_q drvp_b6_q drvp_b7_q drvp_b8_q drvp_b9_q drvp_b10_q
+  drvn_b0_q drvn_b1_q drvn_b2_q drvn_b3_q drvn_b4_q drvn_b5_q drvn_b6_q drvn_b7_q drvn_b8_q drvn_b9_q drvn_b10_q
+  calp_up_b0_q calp_up_b1_q calp_up_b2_q calp_up_b3_q calp_up_b4_q
+  calp_down0_q calp_down1_q calp_down2_q calp_down3_q calp_down4_q
+  caln_up_b0_q caln_up_b1_q caln_up_b2_q caln_up_b3_q caln_up_b4_q
+  caln_down0_q caln_down1_q caln_down2_q caln_down3_q caln_down4_q
+  lsbp_up_b_q lsbp_down_q lsbn_up_b_q lsbn_down_q]
+ [sample sample_b cm cm_b iso iso_b hold hold_b latch
+  drvp_b0 drvp_b1 drvp_b2 drvp_b3 drvp_b4 drvp_b5 drvp_b6 drvp_b7 drvp_b8 drvp_b9 drvp_b10
+  drvn_b0 drvn_b1 drvn_b2 drvn_b3 drvn_b4 drvn_b5 drvn_b6 drvn_b7 drvn_b8 drvn_b9 drvn_b10
+  calp_up_b0 calp_up_b1 calp_up_b2 calp_up_b3 calp_up_b4
+  calp_down0 calp_down1 calp_down2 calp_down3 calp_down4
+  caln_up_b0 caln_up_b1 caln_up_b2 caln_up_b3 caln_up_b4
+  caln_down0 caln_down1 caln_down2 caln_down3 caln_down4
+  lsbp_up_b lsbp_down lsbn_up_b lsbn_down] to_switch

* results as 0 or 1 V, for the bench's measurements only
abridge_readout
+ [data0_q data1_q data2_q data3_q data4_q data5_q data6_q data7_q data8_q data9_q
+  valid_q cal_done_q trim0_q trim1_q trim2_q trim3_q trim4_q
+  cal_a0_q cal_a1_q cal_a2_q cal_a3_q cal_a4_q cal_b0_q cal_b1_q cal_b2_q cal_b3_q cal_b4_q]
+ [data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+  valid cal_done trim0 trim1 trim2 trim3 trim4
+  cal_a0 cal_a1 cal_a2 cal_a3 cal_a4 cal_b0 cal_b1 cal_b2 cal_b3 cal_b4] to_readout
