cosim smoke test: sequencer in d_cosim driving kit buffers

vsupply vdd 0 {vdd}
vground vss 0 0

* Clock, reset and comparator sources with real edges and source resistance
vclock clock_source 0 pulse(0 {vdd} 312.5n 1n 1n 311.5n 625n)
rclock clock_source clk 100
* Reset is released after two rising clock edges: the Verilator model has no unknown state,
* so it first applies the asynchronous reset at a clock edge with rst_n low.
vreset reset_source 0 pwl(0 0 1.2u 0 1.201u {vdd})
rreset reset_source rst_n 100
vcomp comp_source 0 pulse(0 {vdd} 700n 1n 1n 1.875u 3.75u)
rcomp comp_source comp 100
vstart start 0 {vdd}

* Thresholds sit at mid supply on both sides, so the bridges never pass an unknown state.
ainputs [start comp rst_n clk] [d_start d_comp d_rst_n d_clk] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* Node lists run in declaration order: in[3] (start) first, then out_0[0] (sample) to out_2[17].
.model sequencer d_cosim(simulation="$ROOT/build/cosim/sar_sequencer_cosim.so" delay=100p)
adut [d_start d_comp d_rst_n d_clk] [ d_sample d_sample_b d_cm d_cm_b d_iso d_iso_b d_hold d_hold_b
+ d_latch d_drvp_b0 d_drvp_b1 d_drvp_b2 d_drvp_b3 d_drvp_b4 d_drvp_b5 d_drvp_b6 d_drvp_b7
+ d_drvp_b8 d_drvp_b9 d_drvp_b10 d_drvn_b0 d_drvn_b1 d_drvn_b2 d_drvn_b3 d_drvn_b4 d_drvn_b5
+ d_drvn_b6 d_drvn_b7 d_drvn_b8 d_drvn_b9 d_drvn_b10 d_calp_up_b0 d_calp_up_b1 d_calp_up_b2
+ d_calp_up_b3 d_calp_up_b4 d_calp_down0 d_calp_down1 d_calp_down2 d_calp_down3 d_calp_down4
+ d_caln_up_b0 d_caln_up_b1 d_caln_up_b2 d_caln_up_b3 d_caln_up_b4 d_caln_down0 d_caln_down1
+ d_caln_down2 d_caln_down3 d_caln_down4 d_lsbp_up_b d_lsbp_down d_lsbn_up_b d_lsbn_down d_data0
+ d_data1 d_data2 d_data3 d_data4 d_data5 d_data6 d_data7 d_data8 d_data9 d_valid d_cal_done
+ d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_cal_a0 d_cal_a1 d_cal_a2 d_cal_a3 d_cal_a4 d_cal_b0
+ d_cal_b1 d_cal_b2 d_cal_b3 d_cal_b4 ] sequencer

* Analog-bound outputs, each through a kit buffer
adrive [ d_sample d_sample_b d_cm d_cm_b d_iso d_iso_b d_hold d_hold_b d_latch d_drvp_b0
+ d_drvp_b1 d_drvp_b2 d_drvp_b3 d_drvp_b4 d_drvp_b5 d_drvp_b6 d_drvp_b7 d_drvp_b8 d_drvp_b9
+ d_drvp_b10 d_drvn_b0 d_drvn_b1 d_drvn_b2 d_drvn_b3 d_drvn_b4 d_drvn_b5 d_drvn_b6 d_drvn_b7
+ d_drvn_b8 d_drvn_b9 d_drvn_b10 d_calp_up_b0 d_calp_up_b1 d_calp_up_b2 d_calp_up_b3
+ d_calp_up_b4 d_calp_down0 d_calp_down1 d_calp_down2 d_calp_down3 d_calp_down4 d_caln_up_b0
+ d_caln_up_b1 d_caln_up_b2 d_caln_up_b3 d_caln_up_b4 d_caln_down0 d_caln_down1 d_caln_down2
+ d_caln_down3 d_caln_down4 d_lsbp_up_b d_lsbp_down d_lsbn_up_b d_lsbn_down
+ ] [ sample_in sample_b_in cm_in cm_b_in iso_in iso_b_in hold_in hold_b_in latch_in drvp_b0_in
+ drvp_b1_in drvp_b2_in drvp_b3_in drvp_b4_in drvp_b5_in drvp_b6_in drvp_b7_in drvp_b8_in
+ drvp_b9_in drvp_b10_in drvn_b0_in drvn_b1_in drvn_b2_in drvn_b3_in drvn_b4_in drvn_b5_in
+ drvn_b6_in drvn_b7_in drvn_b8_in drvn_b9_in drvn_b10_in calp_up_b0_in calp_up_b1_in
+ calp_up_b2_in calp_up_b3_in calp_up_b4_in calp_down0_in calp_down1_in calp_down2_in
+ calp_down3_in calp_down4_in caln_up_b0_in caln_up_b1_in caln_up_b2_in caln_up_b3_in
+ caln_up_b4_in caln_down0_in caln_down1_in caln_down2_in caln_down3_in caln_down4_in
+ lsbp_up_b_in lsbp_down_in lsbn_up_b_in lsbn_down_in ] to_analog
xbuf_sample sample sample_in vdd vss sg13g2_buf_1
xbuf_sample_b sample_b sample_b_in vdd vss sg13g2_buf_1
xbuf_cm cm cm_in vdd vss sg13g2_buf_1
xbuf_cm_b cm_b cm_b_in vdd vss sg13g2_buf_1
xbuf_iso iso iso_in vdd vss sg13g2_buf_1
xbuf_iso_b iso_b iso_b_in vdd vss sg13g2_buf_1
xbuf_hold hold hold_in vdd vss sg13g2_buf_1
xbuf_hold_b hold_b hold_b_in vdd vss sg13g2_buf_1
xbuf_latch latch latch_in vdd vss sg13g2_buf_1
xbuf_drvp_b0 drvp_b0 drvp_b0_in vdd vss sg13g2_buf_1
xbuf_drvp_b1 drvp_b1 drvp_b1_in vdd vss sg13g2_buf_1
xbuf_drvp_b2 drvp_b2 drvp_b2_in vdd vss sg13g2_buf_1
xbuf_drvp_b3 drvp_b3 drvp_b3_in vdd vss sg13g2_buf_1
xbuf_drvp_b4 drvp_b4 drvp_b4_in vdd vss sg13g2_buf_1
xbuf_drvp_b5 drvp_b5 drvp_b5_in vdd vss sg13g2_buf_1
xbuf_drvp_b6 drvp_b6 drvp_b6_in vdd vss sg13g2_buf_1
xbuf_drvp_b7 drvp_b7 drvp_b7_in vdd vss sg13g2_buf_1
xbuf_drvp_b8 drvp_b8 drvp_b8_in vdd vss sg13g2_buf_1
xbuf_drvp_b9 drvp_b9 drvp_b9_in vdd vss sg13g2_buf_1
xbuf_drvp_b10 drvp_b10 drvp_b10_in vdd vss sg13g2_buf_1
xbuf_drvn_b0 drvn_b0 drvn_b0_in vdd vss sg13g2_buf_1
xbuf_drvn_b1 drvn_b1 drvn_b1_in vdd vss sg13g2_buf_1
xbuf_drvn_b2 drvn_b2 drvn_b2_in vdd vss sg13g2_buf_1
xbuf_drvn_b3 drvn_b3 drvn_b3_in vdd vss sg13g2_buf_1
xbuf_drvn_b4 drvn_b4 drvn_b4_in vdd vss sg13g2_buf_1
xbuf_drvn_b5 drvn_b5 drvn_b5_in vdd vss sg13g2_buf_1
xbuf_drvn_b6 drvn_b6 drvn_b6_in vdd vss sg13g2_buf_1
xbuf_drvn_b7 drvn_b7 drvn_b7_in vdd vss sg13g2_buf_1
xbuf_drvn_b8 drvn_b8 drvn_b8_in vdd vss sg13g2_buf_1
xbuf_drvn_b9 drvn_b9 drvn_b9_in vdd vss sg13g2_buf_1
xbuf_drvn_b10 drvn_b10 drvn_b10_in vdd vss sg13g2_buf_1
xbuf_calp_up_b0 calp_up_b0 calp_up_b0_in vdd vss sg13g2_buf_1
xbuf_calp_up_b1 calp_up_b1 calp_up_b1_in vdd vss sg13g2_buf_1
xbuf_calp_up_b2 calp_up_b2 calp_up_b2_in vdd vss sg13g2_buf_1
xbuf_calp_up_b3 calp_up_b3 calp_up_b3_in vdd vss sg13g2_buf_1
xbuf_calp_up_b4 calp_up_b4 calp_up_b4_in vdd vss sg13g2_buf_1
xbuf_calp_down0 calp_down0 calp_down0_in vdd vss sg13g2_buf_1
xbuf_calp_down1 calp_down1 calp_down1_in vdd vss sg13g2_buf_1
xbuf_calp_down2 calp_down2 calp_down2_in vdd vss sg13g2_buf_1
xbuf_calp_down3 calp_down3 calp_down3_in vdd vss sg13g2_buf_1
xbuf_calp_down4 calp_down4 calp_down4_in vdd vss sg13g2_buf_1
xbuf_caln_up_b0 caln_up_b0 caln_up_b0_in vdd vss sg13g2_buf_1
xbuf_caln_up_b1 caln_up_b1 caln_up_b1_in vdd vss sg13g2_buf_1
xbuf_caln_up_b2 caln_up_b2 caln_up_b2_in vdd vss sg13g2_buf_1
xbuf_caln_up_b3 caln_up_b3 caln_up_b3_in vdd vss sg13g2_buf_1
xbuf_caln_up_b4 caln_up_b4 caln_up_b4_in vdd vss sg13g2_buf_1
xbuf_caln_down0 caln_down0 caln_down0_in vdd vss sg13g2_buf_1
xbuf_caln_down1 caln_down1 caln_down1_in vdd vss sg13g2_buf_1
xbuf_caln_down2 caln_down2 caln_down2_in vdd vss sg13g2_buf_1
xbuf_caln_down3 caln_down3 caln_down3_in vdd vss sg13g2_buf_1
xbuf_caln_down4 caln_down4 caln_down4_in vdd vss sg13g2_buf_1
xbuf_lsbp_up_b lsbp_up_b lsbp_up_b_in vdd vss sg13g2_buf_1
xbuf_lsbp_down lsbp_down lsbp_down_in vdd vss sg13g2_buf_1
xbuf_lsbn_up_b lsbn_up_b lsbn_up_b_in vdd vss sg13g2_buf_1
xbuf_lsbn_down lsbn_down lsbn_down_in vdd vss sg13g2_buf_1

* Status outputs for the measurements
aflags [d_cal_done d_valid] [cal_done valid] to_analog

.control
set num_threads=1
save clk cal_done valid sample
tran 10n 27u
meas tran first_edge when v(clk)=0.6 rise=3
meas tran done_edge when v(cal_done)=0.6 rise=1
meas tran valid_edge when v(valid)=0.6 rise=1
meas tran sample_low when v(sample)=0.6 fall=1
let trim_clocks = (done_edge - first_edge) / 625n
let valid_clocks = (valid_edge - first_edge) / 625n
let sample_clocks = (sample_low - first_edge) / 625n
echo trim_clocks = $&trim_clocks
echo valid_clocks = $&valid_clocks
echo sample_clocks = $&sample_clocks
.endc
.end
