* supply, references, clock and reset of the ADC benches
vsup vdd_src 0 dc {vdd} sin({vdd} {ripple} 370k {tripple})
rsup vdd_src vdd 0.5
vrp vrefp_src 0 {vrefp}
rrp vrefp_src vrefp 10
vrn vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 10
vcms vcm_src 0 {vcm}
rcm vcm_src vcm 100

* clock and reset with real edges
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
rclk clk_src clk 50
cclk clk 0 20f
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+2n} {vdd})
rrst rst_src rst_n 50
crst rst_n 0 20f

xadc vinp vinn vcm vrefp vrefn comp
+ sample sample_b cm cm_b iso iso_b hold hold_b latch
+ drvp_b0 drvp_b1 drvp_b2 drvp_b3 drvp_b4 drvp_b5 drvp_b6 drvp_b7 drvp_b8 drvp_b9 drvp_b10
+ drvn_b0 drvn_b1 drvn_b2 drvn_b3 drvn_b4 drvn_b5 drvn_b6 drvn_b7 drvn_b8 drvn_b9 drvn_b10
+ calp_up_b0 calp_up_b1 calp_up_b2 calp_up_b3 calp_up_b4
+ calp_down0 calp_down1 calp_down2 calp_down3 calp_down4
+ caln_up_b0 caln_up_b1 caln_up_b2 caln_up_b3 caln_up_b4
+ caln_down0 caln_down1 caln_down2 caln_down3 caln_down4
+ lsbp_up_b lsbp_down lsbn_up_b lsbn_down
+ vdd 0 sar_adc


