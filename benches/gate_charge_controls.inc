* gate-charge bench controls: sample off for 100 ns, track, sample at 1.5 us, hold off at 1.8 us and iso on at 2.1 us,
* the DAC moves to code d9..d0 at 2.4 us and b5 steps at 3.0 us to scale the residue in LSB.
* Cal bits 2 and 3 float at 100 ns (trim word 12), so the bridge error stays near 0.1 LSB.

* switches
* Sample starts off, as in the hold clocks of a conversion, so that the input gate's boost
* capacitor is charged before tracking.
vg_sample sample 0 pwl(0 {0} 100n {0} 100.2n {vdd} 1500n {vdd} 1500.2n {0})
vg_sample_b sample_b 0 pwl(0 {vdd} 100n {vdd} 100.2n {0} 1500n {0} 1500.2n {vdd})
vg_cm cm 0 {0}
vg_cm_b cm_b 0 {vdd}
vg_hold hold 0 pwl(0 {vdd} 1800n {vdd} 1800.2n {0})
vg_hold_b hold_b 0 pwl(0 {0} 1800n {0} 1800.2n {vdd})
vg_iso iso 0 pwl(0 {0} 2100n {0} 2100.2n {vdd})
vg_iso_b iso_b 0 pwl(0 {vdd} 2100n {vdd} 2100.2n {0})
vg_latch latch 0 {0}

* main bits: mid code while tracking, then the trial code
vg_drvp_b0 drvp_b0 0 pwl(0 {vdd*1} 2400n {vdd*1} 2400.2n {vdd*(1-d0)})
vg_drvn_b0 drvn_b0 0 pwl(0 {vdd*0} 2400n {vdd*0} 2400.2n {vdd*d0})
vg_drvp_b1 drvp_b1 0 pwl(0 {vdd*1} 2400n {vdd*1} 2400.2n {vdd*(1-d1)})
vg_drvn_b1 drvn_b1 0 pwl(0 {vdd*0} 2400n {vdd*0} 2400.2n {vdd*d1})
vg_drvp_b2 drvp_b2 0 pwl(0 {vdd*1} 2400n {vdd*1} 2400.2n {vdd*(1-d2)})
vg_drvn_b2 drvn_b2 0 pwl(0 {vdd*0} 2400n {vdd*0} 2400.2n {vdd*d2})
vg_drvp_b3 drvp_b3 0 pwl(0 {vdd*1} 2400n {vdd*1} 2400.2n {vdd*(1-d3)})
vg_drvn_b3 drvn_b3 0 pwl(0 {vdd*0} 2400n {vdd*0} 2400.2n {vdd*d3})
vg_drvp_b4 drvp_b4 0 pwl(0 {vdd*1} 2400n {vdd*1} 2400.2n {vdd*(1-d4)})
vg_drvn_b4 drvn_b4 0 pwl(0 {vdd*0} 2400n {vdd*0} 2400.2n {vdd*d4})
vg_drvp_b5 drvp_b5 0 pwl(0 {vdd*1} 2400n {vdd*1} 2400.2n {vdd*(1-d5)} 3000n {vdd*(1-d5)} 3000.2n {vdd*d5})
vg_drvn_b5 drvn_b5 0 pwl(0 {vdd*0} 2400n {vdd*0} 2400.2n {vdd*d5} 3000n {vdd*d5} 3000.2n {vdd*(1-d5)})
vg_drvp_b6 drvp_b6 0 pwl(0 {vdd*1} 2400n {vdd*1} 2400.2n {vdd*(1-d6)})
vg_drvn_b6 drvn_b6 0 pwl(0 {vdd*0} 2400n {vdd*0} 2400.2n {vdd*d6})
vg_drvp_b7 drvp_b7 0 pwl(0 {vdd*1} 2400n {vdd*1} 2400.2n {vdd*(1-d7)})
vg_drvn_b7 drvn_b7 0 pwl(0 {vdd*0} 2400n {vdd*0} 2400.2n {vdd*d7})
vg_drvp_b8 drvp_b8 0 pwl(0 {vdd*1} 2400n {vdd*1} 2400.2n {vdd*(1-d8)})
vg_drvn_b8 drvn_b8 0 pwl(0 {vdd*0} 2400n {vdd*0} 2400.2n {vdd*d8})
vg_drvp_b9 drvp_b9 0 pwl(0 {vdd*0} 2400n {vdd*0} 2400.2n {vdd*(1-d9)})
vg_drvn_b9 drvn_b9 0 pwl(0 {vdd*1} 2400n {vdd*1} 2400.2n {vdd*d9})
vg_drvp_b10 drvp_b10 0 {vdd}
vg_drvn_b10 drvn_b10 0 {0}

* cal capacitors kept, LSB-node resets open at the sampling edge
vg_calp_up_b0 calp_up_b0 0 {vdd}
vg_calp_down0 calp_down0 0 {vdd}
vg_caln_up_b0 caln_up_b0 0 {0}
vg_caln_down0 caln_down0 0 {0}
vg_calp_up_b1 calp_up_b1 0 {vdd}
vg_calp_down1 calp_down1 0 {vdd}
vg_caln_up_b1 caln_up_b1 0 {0}
vg_caln_down1 caln_down1 0 {0}
vg_calp_up_b2 calp_up_b2 0 {vdd}
vg_calp_down2 calp_down2 0 pwl(0 {vdd} 100n {vdd} 100.2n {0})
vg_caln_up_b2 caln_up_b2 0 pwl(0 {0} 100n {0} 100.2n {vdd})
vg_caln_down2 caln_down2 0 {0}
vg_calp_up_b3 calp_up_b3 0 {vdd}
vg_calp_down3 calp_down3 0 pwl(0 {vdd} 100n {vdd} 100.2n {0})
vg_caln_up_b3 caln_up_b3 0 pwl(0 {0} 100n {0} 100.2n {vdd})
vg_caln_down3 caln_down3 0 {0}
vg_calp_up_b4 calp_up_b4 0 {vdd}
vg_calp_down4 calp_down4 0 {vdd}
vg_caln_up_b4 caln_up_b4 0 {0}
vg_caln_down4 caln_down4 0 {0}
vg_lsbp_up_b lsbp_up_b 0 {vdd}
vg_lsbp_down lsbp_down 0 pwl(0 {vdd} 1500n {vdd} 1500.2n {0})
vg_lsbn_up_b lsbn_up_b 0 pwl(0 {0} 1500n {0} 1500.2n {vdd})
vg_lsbn_down lsbn_down 0 {0}
