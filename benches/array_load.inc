* Both arrays with their route loads and drivers, as the sampling switches see them. The deck
* sets the driver inputs drvp9_q, drvp_q (P b8..b0), drvn9_q, drvn_q (N b8..b0) and the LSB-node
* resets lsbp_q, lsbn_q, and provides the nodes high and low. A driver input that is high puts
* its plate at vrefn.

xdac top_p top_n cmp_p cmp_n lsb_p lsb_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ term_p term_n 0 main_dac
xcal lsb_p lsb_n calp4 calp3 calp2 calp1 calp0 caln4 caln3 caln2 caln1 caln0 0 cal_dac

* route loads outside the arrays, as in sar_adc
xroutes top_p top_n cmp_p cmp_n lsb_p lsb_n bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 term_p term_n
+ calp4 calp3 calp2 calp1 calp0 caln4 caln3 caln2 caln1 caln0 0 array_routes

* driver inputs through kit buffers; the terminations stay at mid code
xb_dp9 drvp9 drvp9_q vdd 0 sg13g2_buf_1
xb_dp8 drvp8 drvp_q vdd 0 sg13g2_buf_1
xb_dp7 drvp7 drvp_q vdd 0 sg13g2_buf_1
xb_dp6 drvp6 drvp_q vdd 0 sg13g2_buf_1
xb_dp5 drvp5 drvp_q vdd 0 sg13g2_buf_1
xb_dp4 drvp4 drvp_q vdd 0 sg13g2_buf_1
xb_dp3 drvp3 drvp_q vdd 0 sg13g2_buf_1
xb_dp2 drvp2 drvp_q vdd 0 sg13g2_buf_1
xb_dp1 drvp1 drvp_q vdd 0 sg13g2_buf_1
xb_dp0 drvp0 drvp_q vdd 0 sg13g2_buf_1
xb_dpt drvpt high vdd 0 sg13g2_buf_1
xb_dn9 drvn9 drvn9_q vdd 0 sg13g2_buf_1
xb_dn8 drvn8 drvn_q vdd 0 sg13g2_buf_1
xb_dn7 drvn7 drvn_q vdd 0 sg13g2_buf_1
xb_dn6 drvn6 drvn_q vdd 0 sg13g2_buf_1
xb_dn5 drvn5 drvn_q vdd 0 sg13g2_buf_1
xb_dn4 drvn4 drvn_q vdd 0 sg13g2_buf_1
xb_dn3 drvn3 drvn_q vdd 0 sg13g2_buf_1
xb_dn2 drvn2 drvn_q vdd 0 sg13g2_buf_1
xb_dn1 drvn1 drvn_q vdd 0 sg13g2_buf_1
xb_dn0 drvn0 drvn_q vdd 0 sg13g2_buf_1
xb_dnt drvnt low vdd 0 sg13g2_buf_1

* b9 has four drivers and b8 two, as in sar_adc
xdp9 drvp9 bp9 vrefp vrefn vdd 0 ref_driver
xdp9_1 drvp9 bp9 vrefp vrefn vdd 0 ref_driver
xdp9_2 drvp9 bp9 vrefp vrefn vdd 0 ref_driver
xdp9_3 drvp9 bp9 vrefp vrefn vdd 0 ref_driver
xdp8 drvp8 bp8 vrefp vrefn vdd 0 ref_driver
xdp8_1 drvp8 bp8 vrefp vrefn vdd 0 ref_driver
xdp7 drvp7 bp7 vrefp vrefn vdd 0 ref_driver
xdp6 drvp6 bp6 vrefp vrefn vdd 0 ref_driver
xdp5 drvp5 bp5 vrefp vrefn vdd 0 ref_driver
xdp4 drvp4 bp4 vrefp vrefn vdd 0 ref_driver
xdp3 drvp3 bp3 vrefp vrefn vdd 0 ref_driver
xdp2 drvp2 bp2 vrefp vrefn vdd 0 ref_driver
xdp1 drvp1 bp1 vrefp vrefn vdd 0 ref_driver
xdp0 drvp0 bp0 vrefp vrefn vdd 0 ref_driver
xdpt drvpt term_p vrefp vrefn vdd 0 ref_driver
xdn9 drvn9 bn9 vrefp vrefn vdd 0 ref_driver
xdn9_1 drvn9 bn9 vrefp vrefn vdd 0 ref_driver
xdn9_2 drvn9 bn9 vrefp vrefn vdd 0 ref_driver
xdn9_3 drvn9 bn9 vrefp vrefn vdd 0 ref_driver
xdn8 drvn8 bn8 vrefp vrefn vdd 0 ref_driver
xdn8_1 drvn8 bn8 vrefp vrefn vdd 0 ref_driver
xdn7 drvn7 bn7 vrefp vrefn vdd 0 ref_driver
xdn6 drvn6 bn6 vrefp vrefn vdd 0 ref_driver
xdn5 drvn5 bn5 vrefp vrefn vdd 0 ref_driver
xdn4 drvn4 bn4 vrefp vrefn vdd 0 ref_driver
xdn3 drvn3 bn3 vrefp vrefn vdd 0 ref_driver
xdn2 drvn2 bn2 vrefp vrefn vdd 0 ref_driver
xdn1 drvn1 bn1 vrefp vrefn vdd 0 ref_driver
xdn0 drvn0 bn0 vrefp vrefn vdd 0 ref_driver
xdnt drvnt term_n vrefp vrefn vdd 0 ref_driver

* Every cal capacitor is kept, the heaviest LSB-node load. P plates are held at vrefn
* (up_b high, down high) and N plates at vrefp (up_b low, down low).
xb_cup calp_up  high vdd 0 sg13g2_buf_1
xb_cdp calp_dn  high vdd 0 sg13g2_buf_1
xb_cun caln_up  low  vdd 0 sg13g2_buf_1
xb_cdn caln_dn  low  vdd 0 sg13g2_buf_1
xtp4 calp_up calp_dn calp4 vrefp vrefn vdd 0 ref_tristate
xtp3 calp_up calp_dn calp3 vrefp vrefn vdd 0 ref_tristate
xtp2 calp_up calp_dn calp2 vrefp vrefn vdd 0 ref_tristate
xtp1 calp_up calp_dn calp1 vrefp vrefn vdd 0 ref_tristate
xtp0 calp_up calp_dn calp0 vrefp vrefn vdd 0 ref_tristate
xtn4 caln_up caln_dn caln4 vrefp vrefn vdd 0 ref_tristate
xtn3 caln_up caln_dn caln3 vrefp vrefn vdd 0 ref_tristate
xtn2 caln_up caln_dn caln2 vrefp vrefn vdd 0 ref_tristate
xtn1 caln_up caln_dn caln1 vrefp vrefn vdd 0 ref_tristate
xtn0 caln_up caln_dn caln0 vrefp vrefn vdd 0 ref_tristate

* LSB-node resets: P holds vrefn while lsbp_q is high, N holds vrefp while lsbn_q is low,
* and each floats otherwise
xb_rpu lsbp_up high   vdd 0 sg13g2_buf_1
xb_rpd lsbp_dn lsbp_q vdd 0 sg13g2_buf_1
xb_rnu lsbn_up lsbn_q vdd 0 sg13g2_buf_1
xb_rnd lsbn_dn low    vdd 0 sg13g2_buf_1
xrp lsbp_up lsbp_dn lsb_p vrefp vrefn vdd 0 ref_tristate
xrn lsbn_up lsbn_dn lsb_n vrefp vrefn vdd 0 ref_tristate
