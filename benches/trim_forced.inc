* trim bench: the swap of pass B with the trim word forced (t0..t4 = 1 floats that cal capacitor)
* Pass B's polarity is used because it moves the LSB node up from vrefn, as conversion does, so a
* floated cal plate stays inside the rails. cm and the LSB-node resets open at 300 ns, b5 falls
* and the LSB side rises at 600 ns, b5 rises again at 900 ns.

* switches
vf_sample sample 0 {0}
vf_sample_b sample_b 0 {vdd}
vf_cm cm 0 pwl(0 {vdd} 300n {vdd} 300.2n {0})
vf_cm_b cm_b 0 pwl(0 {0} 300n {0} 300.2n {vdd})
vf_iso iso 0 {vdd}
vf_iso_b iso_b 0 {0}
vf_hold hold 0 {0}
vf_hold_b hold_b 0 {vdd}
vf_latch latch 0 {0}

* main bits: b9 high, b8..b6 low, b5 and the LSB side swap
vf_drvp_b0 drvp_b0 0 pwl(0 {vdd} 600n {vdd} 600.2n {0})
vf_drvn_b0 drvn_b0 0 pwl(0 {0} 600n {0} 600.2n {vdd})
vf_drvp_b1 drvp_b1 0 pwl(0 {vdd} 600n {vdd} 600.2n {0})
vf_drvn_b1 drvn_b1 0 pwl(0 {0} 600n {0} 600.2n {vdd})
vf_drvp_b2 drvp_b2 0 pwl(0 {vdd} 600n {vdd} 600.2n {0})
vf_drvn_b2 drvn_b2 0 pwl(0 {0} 600n {0} 600.2n {vdd})
vf_drvp_b3 drvp_b3 0 pwl(0 {vdd} 600n {vdd} 600.2n {0})
vf_drvn_b3 drvn_b3 0 pwl(0 {0} 600n {0} 600.2n {vdd})
vf_drvp_b4 drvp_b4 0 pwl(0 {vdd} 600n {vdd} 600.2n {0})
vf_drvn_b4 drvn_b4 0 pwl(0 {0} 600n {0} 600.2n {vdd})
vf_drvp_b5 drvp_b5 0 pwl(0 0 600n 0 600.2n {vdd} 900n {vdd} 900.2n 0)
vf_drvn_b5 drvn_b5 0 pwl(0 {vdd} 600n {vdd} 600.2n 0 900n 0 900.2n {vdd})
vf_drvp_b6 drvp_b6 0 {vdd}
vf_drvn_b6 drvn_b6 0 {0}
vf_drvp_b7 drvp_b7 0 {vdd}
vf_drvn_b7 drvn_b7 0 {0}
vf_drvp_b8 drvp_b8 0 {vdd}
vf_drvn_b8 drvn_b8 0 {0}
vf_drvp_b9 drvp_b9 0 {0}
vf_drvn_b9 drvn_b9 0 {vdd}
vf_drvp_b10 drvp_b10 0 pwl(0 {vdd} 600n {vdd} 600.2n {0})
vf_drvn_b10 drvn_b10 0 pwl(0 {0} 600n {0} 600.2n {vdd})

* cal capacitors held at the kept level, the trimmed ones floated at 100 ns
vf_calp_up_b0 calp_up_b0 0 {vdd}
vf_calp_down0 calp_down0 0 pwl(0 {vdd} 100n {vdd} 100.2n {vdd*(1-t0)})
vf_caln_up_b0 caln_up_b0 0 pwl(0 0 100n 0 100.2n {vdd*t0})
vf_caln_down0 caln_down0 0 {0}
vf_calp_up_b1 calp_up_b1 0 {vdd}
vf_calp_down1 calp_down1 0 pwl(0 {vdd} 100n {vdd} 100.2n {vdd*(1-t1)})
vf_caln_up_b1 caln_up_b1 0 pwl(0 0 100n 0 100.2n {vdd*t1})
vf_caln_down1 caln_down1 0 {0}
vf_calp_up_b2 calp_up_b2 0 {vdd}
vf_calp_down2 calp_down2 0 pwl(0 {vdd} 100n {vdd} 100.2n {vdd*(1-t2)})
vf_caln_up_b2 caln_up_b2 0 pwl(0 0 100n 0 100.2n {vdd*t2})
vf_caln_down2 caln_down2 0 {0}
vf_calp_up_b3 calp_up_b3 0 {vdd}
vf_calp_down3 calp_down3 0 pwl(0 {vdd} 100n {vdd} 100.2n {vdd*(1-t3)})
vf_caln_up_b3 caln_up_b3 0 pwl(0 0 100n 0 100.2n {vdd*t3})
vf_caln_down3 caln_down3 0 {0}
vf_calp_up_b4 calp_up_b4 0 {vdd}
vf_calp_down4 calp_down4 0 pwl(0 {vdd} 100n {vdd} 100.2n {vdd*(1-t4)})
vf_caln_up_b4 caln_up_b4 0 pwl(0 0 100n 0 100.2n {vdd*t4})
vf_caln_down4 caln_down4 0 {0}

* LSB-node resets: P to vrefn, N to vrefp
vf_lsbp_up_b lsbp_up_b 0 {vdd}
vf_lsbp_down lsbp_down 0 pwl(0 {vdd} 300n {vdd} 300.2n {0})
vf_lsbn_up_b lsbn_up_b 0 pwl(0 {0} 300n {0} 300.2n {vdd})
vf_lsbn_down lsbn_down 0 {0}
