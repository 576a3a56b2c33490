* sar_adc: both arrays, bottom-plate drivers, sampling switches and comparator
.subckt sar_adc vinp vinn vcm vrefp vrefn comp
+ sample sample_b cm cm_b iso iso_b hold hold_b latch
+ drvp_b0 drvp_b1 drvp_b2 drvp_b3 drvp_b4 drvp_b5 drvp_b6 drvp_b7 drvp_b8 drvp_b9 drvp_b10
+ drvn_b0 drvn_b1 drvn_b2 drvn_b3 drvn_b4 drvn_b5 drvn_b6 drvn_b7 drvn_b8 drvn_b9 drvn_b10
+ calp_up_b0 calp_up_b1 calp_up_b2 calp_up_b3 calp_up_b4
+ calp_down0 calp_down1 calp_down2 calp_down3 calp_down4
+ caln_up_b0 caln_up_b1 caln_up_b2 caln_up_b3 caln_up_b4
+ caln_down0 caln_down1 caln_down2 caln_down3 caln_down4
+ lsbp_up_b lsbp_down lsbn_up_b lsbn_down
+ vdd vss

* control buffers, one kit cell per sequencer output
xb_sample   sample_d   sample   vdd vss sg13g2_buf_1
xb_sample_b sample_bd  sample_b vdd vss sg13g2_buf_1
xb_cm       cm_d       cm       vdd vss sg13g2_buf_1
xb_cm_b     cm_bd      cm_b     vdd vss sg13g2_buf_1
xb_iso      iso_d      iso      vdd vss sg13g2_buf_1
xb_iso_b    iso_bd     iso_b    vdd vss sg13g2_buf_1
xb_hold     hold_d     hold     vdd vss sg13g2_buf_1
xb_hold_b   hold_bd    hold_b   vdd vss sg13g2_buf_1
xb_latch    latch_d    latch    vdd vss sg13g2_buf_1

xb_drvp0  drvp_d0  drvp_b0  vdd vss sg13g2_buf_1
xb_drvp1  drvp_d1  drvp_b1  vdd vss sg13g2_buf_1
xb_drvp2  drvp_d2  drvp_b2  vdd vss sg13g2_buf_1
xb_drvp3  drvp_d3  drvp_b3  vdd vss sg13g2_buf_1
xb_drvp4  drvp_d4  drvp_b4  vdd vss sg13g2_buf_1
xb_drvp5  drvp_d5  drvp_b5  vdd vss sg13g2_buf_1
xb_drvp6  drvp_d6  drvp_b6  vdd vss sg13g2_buf_1
xb_drvp7  drvp_d7  drvp_b7  vdd vss sg13g2_buf_1
xb_drvp8  drvp_d8  drvp_b8  vdd vss sg13g2_buf_1
xb_drvp9  drvp_d9  drvp_b9  vdd vss sg13g2_buf_1
xb_drvp10 drvp_d10 drvp_b10 vdd vss sg13g2_buf_1

xb_drvn0  drvn_d0  drvn_b0  vdd vss sg13g2_buf_1
xb_drvn1  drvn_d1  drvn_b1  vdd vss sg13g2_buf_1
xb_drvn2  drvn_d2  drvn_b2  vdd vss sg13g2_buf_1
xb_drvn3  drvn_d3  drvn_b3  vdd vss sg13g2_buf_1
xb_drvn4  drvn_d4  drvn_b4  vdd vss sg13g2_buf_1
xb_drvn5  drvn_d5  drvn_b5  vdd vss sg13g2_buf_1
xb_drvn6  drvn_d6  drvn_b6  vdd vss sg13g2_buf_1
xb_drvn7  drvn_d7  drvn_b7  vdd vss sg13g2_buf_1
xb_drvn8  drvn_d8  drvn_b8  vdd vss sg13g2_buf_1
xb_drvn9  drvn_d9  drvn_b9  vdd vss sg13g2_buf_1
xb_drvn10 drvn_d10 drvn_b10 vdd vss sg13g2_buf_1

xb_calpu0 calp_ud0 calp_up_b0 vdd vss sg13g2_buf_1
xb_calpu1 calp_ud1 calp_up_b1 vdd vss sg13g2_buf_1
xb_calpu2 calp_ud2 calp_up_b2 vdd vss sg13g2_buf_1
xb_calpu3 calp_ud3 calp_up_b3 vdd vss sg13g2_buf_1
xb_calpu4 calp_ud4 calp_up_b4 vdd vss sg13g2_buf_1
xb_calpd0 calp_dd0 calp_down0 vdd vss sg13g2_buf_1
xb_calpd1 calp_dd1 calp_down1 vdd vss sg13g2_buf_1
xb_calpd2 calp_dd2 calp_down2 vdd vss sg13g2_buf_1
xb_calpd3 calp_dd3 calp_down3 vdd vss sg13g2_buf_1
xb_calpd4 calp_dd4 calp_down4 vdd vss sg13g2_buf_1
xb_calnu0 caln_ud0 caln_up_b0 vdd vss sg13g2_buf_1
xb_calnu1 caln_ud1 caln_up_b1 vdd vss sg13g2_buf_1
xb_calnu2 caln_ud2 caln_up_b2 vdd vss sg13g2_buf_1
xb_calnu3 caln_ud3 caln_up_b3 vdd vss sg13g2_buf_1
xb_calnu4 caln_ud4 caln_up_b4 vdd vss sg13g2_buf_1
xb_calnd0 caln_dd0 caln_down0 vdd vss sg13g2_buf_1
xb_calnd1 caln_dd1 caln_down1 vdd vss sg13g2_buf_1
xb_calnd2 caln_dd2 caln_down2 vdd vss sg13g2_buf_1
xb_calnd3 caln_dd3 caln_down3 vdd vss sg13g2_buf_1
xb_calnd4 caln_dd4 caln_down4 vdd vss sg13g2_buf_1

xb_lsbpu lsbp_ud lsbp_up_b vdd vss sg13g2_buf_1
xb_lsbpd lsbp_dd lsbp_down vdd vss sg13g2_buf_1
xb_lsbnu lsbn_ud lsbn_up_b vdd vss sg13g2_buf_1
xb_lsbnd lsbn_dd lsbn_down vdd vss sg13g2_buf_1

* sampling switches
xsw_p vinp top_p cmp_p vcm sample_d sample_bd cm_d cm_bd iso_d iso_bd hold_d hold_bd vdd vss sample_switch
xsw_n vinn top_n cmp_n vcm sample_d sample_bd cm_d cm_bd iso_d iso_bd hold_d hold_bd vdd vss sample_switch

* arrays
xdac top_p top_n cmp_p cmp_n lsb_p lsb_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ term_p term_n vss main_dac
xcal lsb_p lsb_n calp4 calp3 calp2 calp1 calp0 caln4 caln3 caln2 caln1 caln0 vss cal_dac

* route loads outside the drawn arrays
xroutes top_p top_n cmp_p cmp_n lsb_p lsb_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 term_p term_n
+ calp4 calp3 calp2 calp1 calp0 caln4 caln3 caln2 caln1 caln0 vss array_routes

* b9 has four drivers and b8 two. A single driver on 16 Cu let the static b9 plate be dragged
* about 0.45 V by the other plates when the DAC returned to mid code, which took a top plate
* sampled at 0.1 V some 40 mV below ground for about 2 ns at ff_hot.
* bottom-plate drivers, P side
xdp0  drvp_d0  bp0    vrefp vrefn vdd vss ref_driver
xdp1  drvp_d1  bp1    vrefp vrefn vdd vss ref_driver
xdp2  drvp_d2  bp2    vrefp vrefn vdd vss ref_driver
xdp3  drvp_d3  bp3    vrefp vrefn vdd vss ref_driver
xdp4  drvp_d4  bp4    vrefp vrefn vdd vss ref_driver
xdp5  drvp_d5  bp5    vrefp vrefn vdd vss ref_driver
xdp6  drvp_d6  bp6    vrefp vrefn vdd vss ref_driver
xdp7  drvp_d7  bp7    vrefp vrefn vdd vss ref_driver
xdp8  drvp_d8  bp8    vrefp vrefn vdd vss ref_driver
xdp8_1  drvp_d8  bp8    vrefp vrefn vdd vss ref_driver
xdp9  drvp_d9  bp9    vrefp vrefn vdd vss ref_driver
xdp9_1  drvp_d9  bp9    vrefp vrefn vdd vss ref_driver
xdp9_2  drvp_d9  bp9    vrefp vrefn vdd vss ref_driver
xdp9_3  drvp_d9  bp9    vrefp vrefn vdd vss ref_driver
xdp10 drvp_d10 term_p vrefp vrefn vdd vss ref_driver

* bottom-plate drivers, N side
xdn0  drvn_d0  bn0    vrefp vrefn vdd vss ref_driver
xdn1  drvn_d1  bn1    vrefp vrefn vdd vss ref_driver
xdn2  drvn_d2  bn2    vrefp vrefn vdd vss ref_driver
xdn3  drvn_d3  bn3    vrefp vrefn vdd vss ref_driver
xdn4  drvn_d4  bn4    vrefp vrefn vdd vss ref_driver
xdn5  drvn_d5  bn5    vrefp vrefn vdd vss ref_driver
xdn6  drvn_d6  bn6    vrefp vrefn vdd vss ref_driver
xdn7  drvn_d7  bn7    vrefp vrefn vdd vss ref_driver
xdn8  drvn_d8  bn8    vrefp vrefn vdd vss ref_driver
xdn8_1  drvn_d8  bn8    vrefp vrefn vdd vss ref_driver
xdn9  drvn_d9  bn9    vrefp vrefn vdd vss ref_driver
xdn9_1  drvn_d9  bn9    vrefp vrefn vdd vss ref_driver
xdn9_2  drvn_d9  bn9    vrefp vrefn vdd vss ref_driver
xdn9_3  drvn_d9  bn9    vrefp vrefn vdd vss ref_driver
xdn10 drvn_d10 term_n vrefp vrefn vdd vss ref_driver

* cal capacitor tristates
xtp0 calp_ud0 calp_dd0 calp0 vrefp vrefn vdd vss ref_tristate
xtp1 calp_ud1 calp_dd1 calp1 vrefp vrefn vdd vss ref_tristate
xtp2 calp_ud2 calp_dd2 calp2 vrefp vrefn vdd vss ref_tristate
xtp3 calp_ud3 calp_dd3 calp3 vrefp vrefn vdd vss ref_tristate
xtp4 calp_ud4 calp_dd4 calp4 vrefp vrefn vdd vss ref_tristate
xtn0 caln_ud0 caln_dd0 caln0 vrefp vrefn vdd vss ref_tristate
xtn1 caln_ud1 caln_dd1 caln1 vrefp vrefn vdd vss ref_tristate
xtn2 caln_ud2 caln_dd2 caln2 vrefp vrefn vdd vss ref_tristate
xtn3 caln_ud3 caln_dd3 caln3 vrefp vrefn vdd vss ref_tristate
xtn4 caln_ud4 caln_dd4 caln4 vrefp vrefn vdd vss ref_tristate

* LSB-node resets
xrp lsbp_ud lsbp_dd lsb_p vrefp vrefn vdd vss ref_tristate
xrn lsbn_ud lsbn_dd lsb_n vrefp vrefn vdd vss ref_tristate

* comparator
xcmp cmp_p cmp_n latch_d comp vdd vss comparator
.ends sar_adc

* Estimated route loads outside the drawn arrays, whose own wiring comes from extraction. The
* DAC and sampler benches, which drive the arrays without sar_adc, place this cell too.
.subckt array_routes top_p top_n cmp_p cmp_n lsb_p lsb_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 term_p term_n
+ calp4 calp3 calp2 calp1 calp0 caln4 caln3 caln2 caln1 caln0 vss
* TopMetal1 at 2 um is about 0.086 fF/um, a Metal4 line with its vias about 0.07 fF/um.
* top plates: about 60 um of TopMetal1 from the array's bus to the sampling switch
ctop_p top_p vss 5f
ctop_n top_n vss 5f
* comparator side: about 40 um of TopMetal1 to the comparator and the iso and hold switches
ccmp_p cmp_p vss 3.5f
ccmp_n cmp_n vss 3.5f
* LSB nodes: about 70 um of TopMetal1 between the two arrays' buses and to the LSB-node reset
clsb_p lsb_p vss 6f
clsb_n lsb_n vss 6f
* bottom plates: about 15 um of Metal4 from the array's bus to each driver or tristate
cbp9 bp9 vss 1f
cbp8 bp8 vss 1f
cbp7 bp7 vss 1f
cbp6 bp6 vss 1f
cbp5 bp5 vss 1f
cbp4 bp4 vss 1f
cbp3 bp3 vss 1f
cbp2 bp2 vss 1f
cbp1 bp1 vss 1f
cbp0 bp0 vss 1f
cbtp term_p vss 1f
cbn9 bn9 vss 1f
cbn8 bn8 vss 1f
cbn7 bn7 vss 1f
cbn6 bn6 vss 1f
cbn5 bn5 vss 1f
cbn4 bn4 vss 1f
cbn3 bn3 vss 1f
cbn2 bn2 vss 1f
cbn1 bn1 vss 1f
cbn0 bn0 vss 1f
cbtn term_n vss 1f
ccp4 calp4 vss 1f
ccp3 calp3 vss 1f
ccp2 calp2 vss 1f
ccp1 calp1 vss 1f
ccp0 calp0 vss 1f
ccn4 caln4 vss 1f
ccn3 caln3 vss 1f
ccn2 caln2 vss 1f
ccn1 caln1 vss 1f
ccn0 caln0 vss 1f
.ends array_routes
