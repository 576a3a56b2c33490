* main_dac: differential 5+5 split-capacitor array with bridge
.subckt main_dac top_p top_n cmp_p cmp_n lsb_p lsb_n bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 term_p term_n vss

* Cu is 5.6 um square, about 48 fF at 1.5 fF/um2 with its perimeter term. With both arrays
* extracted the bridge leaves the nominal die at E = -1.55 LSB with every cal capacitor on the
* LSB node, which trim word 11 removes, so the trim stays clear of the 15 to 16 carry. The drawn
* LSB node carries about 75 fF more to ground than the first estimate, hence 6.41 um, not 6.19.
.param cu_side=5.6u
.param cb_side=6.41u

* Every MIM has its top plate (PLUS) on the top plate or LSB node, so the Metal5 bottom plate
* and its substrate parasitic sit on a driven line. The bridge puts its bottom plate on the
* LSB node, where the trim absorbs it, rather than on the comparator side.

* P side, MSB segment
xcp9_0 top_p bp9 cap_cmim w={cu_side} l={cu_side}
xcp9_1 top_p bp9 cap_cmim w={cu_side} l={cu_side}
xcp9_2 top_p bp9 cap_cmim w={cu_side} l={cu_side}
xcp9_3 top_p bp9 cap_cmim w={cu_side} l={cu_side}
xcp9_4 top_p bp9 cap_cmim w={cu_side} l={cu_side}
xcp9_5 top_p bp9 cap_cmim w={cu_side} l={cu_side}
xcp9_6 top_p bp9 cap_cmim w={cu_side} l={cu_side}
xcp9_7 top_p bp9 cap_cmim w={cu_side} l={cu_side}
xcp9_8 top_p bp9 cap_cmim w={cu_side} l={cu_side}
xcp9_9 top_p bp9 cap_cmim w={cu_side} l={cu_side}
xcp9_10 top_p bp9 cap_cmim w={cu_side} l={cu_side}
xcp9_11 top_p bp9 cap_cmim w={cu_side} l={cu_side}
xcp9_12 top_p bp9 cap_cmim w={cu_side} l={cu_side}
* three b9 units sit behind iso: they switch with b9 but never sample the input, so the DAC
* range covers the top plate's own parasitics and reaches past +/-0.8 V
xcp9_13 cmp_p bp9 cap_cmim w={cu_side} l={cu_side}
xcp9_14 cmp_p bp9 cap_cmim w={cu_side} l={cu_side}
xcp9_15 cmp_p bp9 cap_cmim w={cu_side} l={cu_side}
xcp8_0 top_p bp8 cap_cmim w={cu_side} l={cu_side}
xcp8_1 top_p bp8 cap_cmim w={cu_side} l={cu_side}
xcp8_2 top_p bp8 cap_cmim w={cu_side} l={cu_side}
xcp8_3 top_p bp8 cap_cmim w={cu_side} l={cu_side}
xcp8_4 top_p bp8 cap_cmim w={cu_side} l={cu_side}
xcp8_5 top_p bp8 cap_cmim w={cu_side} l={cu_side}
xcp8_6 top_p bp8 cap_cmim w={cu_side} l={cu_side}
xcp8_7 top_p bp8 cap_cmim w={cu_side} l={cu_side}
xcp7_0 top_p bp7 cap_cmim w={cu_side} l={cu_side}
xcp7_1 top_p bp7 cap_cmim w={cu_side} l={cu_side}
xcp7_2 top_p bp7 cap_cmim w={cu_side} l={cu_side}
xcp7_3 top_p bp7 cap_cmim w={cu_side} l={cu_side}
xcp6_0 top_p bp6 cap_cmim w={cu_side} l={cu_side}
xcp6_1 top_p bp6 cap_cmim w={cu_side} l={cu_side}
xcp5_0 top_p bp5 cap_cmim w={cu_side} l={cu_side}

xcbp top_p lsb_p cap_cmim w={cb_side} l={cb_side}

* P side, LSB segment
xcp4_0 lsb_p bp4 cap_cmim w={cu_side} l={cu_side}
xcp4_1 lsb_p bp4 cap_cmim w={cu_side} l={cu_side}
xcp4_2 lsb_p bp4 cap_cmim w={cu_side} l={cu_side}
xcp4_3 lsb_p bp4 cap_cmim w={cu_side} l={cu_side}
xcp4_4 lsb_p bp4 cap_cmim w={cu_side} l={cu_side}
xcp4_5 lsb_p bp4 cap_cmim w={cu_side} l={cu_side}
xcp4_6 lsb_p bp4 cap_cmim w={cu_side} l={cu_side}
xcp4_7 lsb_p bp4 cap_cmim w={cu_side} l={cu_side}
xcp4_8 lsb_p bp4 cap_cmim w={cu_side} l={cu_side}
xcp4_9 lsb_p bp4 cap_cmim w={cu_side} l={cu_side}
xcp4_10 lsb_p bp4 cap_cmim w={cu_side} l={cu_side}
xcp4_11 lsb_p bp4 cap_cmim w={cu_side} l={cu_side}
xcp4_12 lsb_p bp4 cap_cmim w={cu_side} l={cu_side}
xcp4_13 lsb_p bp4 cap_cmim w={cu_side} l={cu_side}
xcp4_14 lsb_p bp4 cap_cmim w={cu_side} l={cu_side}
xcp4_15 lsb_p bp4 cap_cmim w={cu_side} l={cu_side}
xcp3_0 lsb_p bp3 cap_cmim w={cu_side} l={cu_side}
xcp3_1 lsb_p bp3 cap_cmim w={cu_side} l={cu_side}
xcp3_2 lsb_p bp3 cap_cmim w={cu_side} l={cu_side}
xcp3_3 lsb_p bp3 cap_cmim w={cu_side} l={cu_side}
xcp3_4 lsb_p bp3 cap_cmim w={cu_side} l={cu_side}
xcp3_5 lsb_p bp3 cap_cmim w={cu_side} l={cu_side}
xcp3_6 lsb_p bp3 cap_cmim w={cu_side} l={cu_side}
xcp3_7 lsb_p bp3 cap_cmim w={cu_side} l={cu_side}
xcp2_0 lsb_p bp2 cap_cmim w={cu_side} l={cu_side}
xcp2_1 lsb_p bp2 cap_cmim w={cu_side} l={cu_side}
xcp2_2 lsb_p bp2 cap_cmim w={cu_side} l={cu_side}
xcp2_3 lsb_p bp2 cap_cmim w={cu_side} l={cu_side}
xcp1_0 lsb_p bp1 cap_cmim w={cu_side} l={cu_side}
xcp1_1 lsb_p bp1 cap_cmim w={cu_side} l={cu_side}
xcp0_0 lsb_p bp0 cap_cmim w={cu_side} l={cu_side}
xctp lsb_p term_p cap_cmim w={cu_side} l={cu_side}

* N side, MSB segment
xcn9_0 top_n bn9 cap_cmim w={cu_side} l={cu_side}
xcn9_1 top_n bn9 cap_cmim w={cu_side} l={cu_side}
xcn9_2 top_n bn9 cap_cmim w={cu_side} l={cu_side}
xcn9_3 top_n bn9 cap_cmim w={cu_side} l={cu_side}
xcn9_4 top_n bn9 cap_cmim w={cu_side} l={cu_side}
xcn9_5 top_n bn9 cap_cmim w={cu_side} l={cu_side}
xcn9_6 top_n bn9 cap_cmim w={cu_side} l={cu_side}
xcn9_7 top_n bn9 cap_cmim w={cu_side} l={cu_side}
xcn9_8 top_n bn9 cap_cmim w={cu_side} l={cu_side}
xcn9_9 top_n bn9 cap_cmim w={cu_side} l={cu_side}
xcn9_10 top_n bn9 cap_cmim w={cu_side} l={cu_side}
xcn9_11 top_n bn9 cap_cmim w={cu_side} l={cu_side}
xcn9_12 top_n bn9 cap_cmim w={cu_side} l={cu_side}
* three b9 units sit behind iso: they switch with b9 but never sample the input, so the DAC
* range covers the top plate's own parasitics and reaches past +/-0.8 V
xcn9_13 cmp_n bn9 cap_cmim w={cu_side} l={cu_side}
xcn9_14 cmp_n bn9 cap_cmim w={cu_side} l={cu_side}
xcn9_15 cmp_n bn9 cap_cmim w={cu_side} l={cu_side}
xcn8_0 top_n bn8 cap_cmim w={cu_side} l={cu_side}
xcn8_1 top_n bn8 cap_cmim w={cu_side} l={cu_side}
xcn8_2 top_n bn8 cap_cmim w={cu_side} l={cu_side}
xcn8_3 top_n bn8 cap_cmim w={cu_side} l={cu_side}
xcn8_4 top_n bn8 cap_cmim w={cu_side} l={cu_side}
xcn8_5 top_n bn8 cap_cmim w={cu_side} l={cu_side}
xcn8_6 top_n bn8 cap_cmim w={cu_side} l={cu_side}
xcn8_7 top_n bn8 cap_cmim w={cu_side} l={cu_side}
xcn7_0 top_n bn7 cap_cmim w={cu_side} l={cu_side}
xcn7_1 top_n bn7 cap_cmim w={cu_side} l={cu_side}
xcn7_2 top_n bn7 cap_cmim w={cu_side} l={cu_side}
xcn7_3 top_n bn7 cap_cmim w={cu_side} l={cu_side}
xcn6_0 top_n bn6 cap_cmim w={cu_side} l={cu_side}
xcn6_1 top_n bn6 cap_cmim w={cu_side} l={cu_side}
xcn5_0 top_n bn5 cap_cmim w={cu_side} l={cu_side}

xcbn top_n lsb_n cap_cmim w={cb_side} l={cb_side}

* N side, LSB segment
xcn4_0 lsb_n bn4 cap_cmim w={cu_side} l={cu_side}
xcn4_1 lsb_n bn4 cap_cmim w={cu_side} l={cu_side}
xcn4_2 lsb_n bn4 cap_cmim w={cu_side} l={cu_side}
xcn4_3 lsb_n bn4 cap_cmim w={cu_side} l={cu_side}
xcn4_4 lsb_n bn4 cap_cmim w={cu_side} l={cu_side}
xcn4_5 lsb_n bn4 cap_cmim w={cu_side} l={cu_side}
xcn4_6 lsb_n bn4 cap_cmim w={cu_side} l={cu_side}
xcn4_7 lsb_n bn4 cap_cmim w={cu_side} l={cu_side}
xcn4_8 lsb_n bn4 cap_cmim w={cu_side} l={cu_side}
xcn4_9 lsb_n bn4 cap_cmim w={cu_side} l={cu_side}
xcn4_10 lsb_n bn4 cap_cmim w={cu_side} l={cu_side}
xcn4_11 lsb_n bn4 cap_cmim w={cu_side} l={cu_side}
xcn4_12 lsb_n bn4 cap_cmim w={cu_side} l={cu_side}
xcn4_13 lsb_n bn4 cap_cmim w={cu_side} l={cu_side}
xcn4_14 lsb_n bn4 cap_cmim w={cu_side} l={cu_side}
xcn4_15 lsb_n bn4 cap_cmim w={cu_side} l={cu_side}
xcn3_0 lsb_n bn3 cap_cmim w={cu_side} l={cu_side}
xcn3_1 lsb_n bn3 cap_cmim w={cu_side} l={cu_side}
xcn3_2 lsb_n bn3 cap_cmim w={cu_side} l={cu_side}
xcn3_3 lsb_n bn3 cap_cmim w={cu_side} l={cu_side}
xcn3_4 lsb_n bn3 cap_cmim w={cu_side} l={cu_side}
xcn3_5 lsb_n bn3 cap_cmim w={cu_side} l={cu_side}
xcn3_6 lsb_n bn3 cap_cmim w={cu_side} l={cu_side}
xcn3_7 lsb_n bn3 cap_cmim w={cu_side} l={cu_side}
xcn2_0 lsb_n bn2 cap_cmim w={cu_side} l={cu_side}
xcn2_1 lsb_n bn2 cap_cmim w={cu_side} l={cu_side}
xcn2_2 lsb_n bn2 cap_cmim w={cu_side} l={cu_side}
xcn2_3 lsb_n bn2 cap_cmim w={cu_side} l={cu_side}
xcn1_0 lsb_n bn1 cap_cmim w={cu_side} l={cu_side}
xcn1_1 lsb_n bn1 cap_cmim w={cu_side} l={cu_side}
xcn0_0 lsb_n bn0 cap_cmim w={cu_side} l={cu_side}
xctn lsb_n term_n cap_cmim w={cu_side} l={cu_side}

.ends main_dac
