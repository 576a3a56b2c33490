badger-trim plate leak: floated cal plates over 1,001 conversions, with and without the re-drive at clock 0
* Both copies of the cal array have every capacitor removed (trim word 31), so every plate floats.
* Copy "single" is floated once, at clock 1 of the first conversion, and never driven again. Copy
* "redrive" is driven to the kept level at clock 0 of every conversion and floated at clock 1, as
* the sequencer does. The LSB nodes follow a PWL of conversion: held at their reset levels for
* clocks 0 to 3, then one trial dip per LSB bit in clocks 10 to 14. The first 1,000 conversions
* reject every LSB trial, which keeps the N node high and the N plates at their most leaky level.
* The last conversion accepts all five, the full LSB field, which pulls the N node down by the
* whole 0.62 V swing (0.8 V times 31 of about 40 units on the node).

* timing
.param tclk = 625n
.param tconv = {16*tclk}
.param nconv = 1000
.param tlast = {nconv*tconv}
.param tstop = {tlast + tconv}
.param tedge = 2n
.csparam tstop = {tstop}
.csparam tfloat = {tclk + 50n}
.csparam tlast = {tlast}

* LSB-node steps of b4..b0 and the full field, volts
.param s4 = 0.32 s3 = 0.16 s2 = 0.08 s1 = 0.04 s0 = 0.02
.param t10 = {10*tclk} t11 = {11*tclk} t12 = {12*tclk} t13 = {13*tclk} t14 = {14*tclk} t15 = {15*tclk}

* supplies and references
vsup vdd 0 {vdd}
vrp vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 10
vrn vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 10

* N LSB node: rejected trials, repeated, plus the extra dip of the last conversion
vn_rep lsbn_a 0 pwl(0 {vrefp} {t10} {vrefp} {t10+tedge} {vrefp-s4} {t11} {vrefp-s4} {t11+tedge} {vrefp-s3}
+ {t12} {vrefp-s3} {t12+tedge} {vrefp-s2} {t13} {vrefp-s2} {t13+tedge} {vrefp-s1} {t14} {vrefp-s1}
+ {t14+tedge} {vrefp-s0} {t15} {vrefp-s0} {t15+tedge} {vrefp} {tconv} {vrefp}) r=0
vn_last lsbn_s lsbn_a pwl(0 0 {tlast+t11} 0 {tlast+t11+tedge} {-s4} {tlast+t12} {-s4} {tlast+t12+tedge} {-s4-s3}
+ {tlast+t13} {-s4-s3} {tlast+t13+tedge} {-s4-s3-s2} {tlast+t14} {-s4-s3-s2}
+ {tlast+t14+tedge} {-s4-s3-s2-s1} {tlast+t15} {-s4-s3-s2-s1} {tlast+t15+tedge} 0)
rlsbn lsbn_s lsbn 100

* P LSB node: the mirror, rising from vrefn
vp_rep lsbp_a 0 pwl(0 {vrefn} {t10} {vrefn} {t10+tedge} {vrefn+s4} {t11} {vrefn+s4} {t11+tedge} {vrefn+s3}
+ {t12} {vrefn+s3} {t12+tedge} {vrefn+s2} {t13} {vrefn+s2} {t13+tedge} {vrefn+s1} {t14} {vrefn+s1}
+ {t14+tedge} {vrefn+s0} {t15} {vrefn+s0} {t15+tedge} {vrefn} {tconv} {vrefn}) r=0
vp_last lsbp_s lsbp_a pwl(0 0 {tlast+t11} 0 {tlast+t11+tedge} {s4} {tlast+t12} {s4} {tlast+t12+tedge} {s4+s3}
+ {tlast+t13} {s4+s3} {tlast+t13+tedge} {s4+s3+s2} {tlast+t14} {s4+s3+s2}
+ {tlast+t14+tedge} {s4+s3+s2+s1} {tlast+t15} {s4+s3+s2+s1} {tlast+t15+tedge} 0)
rlsbp lsbp_s lsbp 100

* tristate controls through the sequencer's buffers
* P: up_b high, down high while driven. N mirror: up_b low while driven, down low.
vhigh high 0 {vdd}
vlow low 0 0
vd_single p_down_single_s 0 pwl(0 {vdd} {tclk} {vdd} {tclk+tedge} 0)
vu_single n_up_b_single_s 0 pwl(0 0 {tclk} 0 {tclk+tedge} {vdd})
vd_redrive p_down_redrive_s 0 pwl(0 {vdd} {tclk} {vdd} {tclk+tedge} 0 {tconv-tedge} 0 {tconv} {vdd}) r=0
vu_redrive n_up_b_redrive_s 0 pwl(0 0 {tclk} 0 {tclk+tedge} {vdd} {tconv-tedge} {vdd} {tconv} 0) r=0
xb_p_up_b p_up_b high vdd 0 sg13g2_buf_1
xb_n_down n_down low vdd 0 sg13g2_buf_1
xb_p_down_single p_down_single p_down_single_s vdd 0 sg13g2_buf_1
xb_n_up_b_single n_up_b_single n_up_b_single_s vdd 0 sg13g2_buf_1
xb_p_down_redrive p_down_redrive p_down_redrive_s vdd 0 sg13g2_buf_1
xb_n_up_b_redrive n_up_b_redrive n_up_b_redrive_s vdd 0 sg13g2_buf_1

* copy floated once
xcal_single lsbp lsbn sp4 sp3 sp2 sp1 sp0 sn4 sn3 sn2 sn1 sn0 0 cal_dac
xtsp4 p_up_b p_down_single sp4 vrefp vrefn vdd 0 ref_tristate
xtsp3 p_up_b p_down_single sp3 vrefp vrefn vdd 0 ref_tristate
xtsp2 p_up_b p_down_single sp2 vrefp vrefn vdd 0 ref_tristate
xtsp1 p_up_b p_down_single sp1 vrefp vrefn vdd 0 ref_tristate
xtsp0 p_up_b p_down_single sp0 vrefp vrefn vdd 0 ref_tristate
xtsn4 n_up_b_single n_down sn4 vrefp vrefn vdd 0 ref_tristate
xtsn3 n_up_b_single n_down sn3 vrefp vrefn vdd 0 ref_tristate
xtsn2 n_up_b_single n_down sn2 vrefp vrefn vdd 0 ref_tristate
xtsn1 n_up_b_single n_down sn1 vrefp vrefn vdd 0 ref_tristate
xtsn0 n_up_b_single n_down sn0 vrefp vrefn vdd 0 ref_tristate

* copy driven again every conversion
xcal_redrive lsbp lsbn rp4 rp3 rp2 rp1 rp0 rn4 rn3 rn2 rn1 rn0 0 cal_dac
xtrp4 p_up_b p_down_redrive rp4 vrefp vrefn vdd 0 ref_tristate
xtrp3 p_up_b p_down_redrive rp3 vrefp vrefn vdd 0 ref_tristate
xtrp2 p_up_b p_down_redrive rp2 vrefp vrefn vdd 0 ref_tristate
xtrp1 p_up_b p_down_redrive rp1 vrefp vrefn vdd 0 ref_tristate
xtrp0 p_up_b p_down_redrive rp0 vrefp vrefn vdd 0 ref_tristate
xtrn4 n_up_b_redrive n_down rn4 vrefp vrefn vdd 0 ref_tristate
xtrn3 n_up_b_redrive n_down rn3 vrefp vrefn vdd 0 ref_tristate
xtrn2 n_up_b_redrive n_down rn2 vrefp vrefn vdd 0 ref_tristate
xtrn1 n_up_b_redrive n_down rn1 vrefp vrefn vdd 0 ref_tristate
xtrn0 n_up_b_redrive n_down rn0 vrefp vrefn vdd 0 ref_tristate

.control
set num_threads=1
save v(sp4) v(sp3) v(sp2) v(sp1) v(sp0) v(sn4) v(sn3) v(sn2) v(sn1) v(sn0)
+ v(rp4) v(rp3) v(rp2) v(rp1) v(rp0) v(rn4) v(rn3) v(rn2) v(rn1) v(rn0)
tran 200n $&tstop

* plate range from the first float to the end, and the N plates just before the last conversion
let index = 0
foreach copy s r
  let lowest = 10
  let highest = -10
  foreach plate p4 p3 p2 p1 p0 n4 n3 n2 n1 n0
    meas tran plate_high max v($copy$plate) from=$&tfloat to=$&tstop
    meas tran plate_low min v($copy$plate) from=$&tfloat to=$&tstop
    echo "plate $copy$plate: $&plate_low V to $&plate_high V"
    if plate_low < lowest
      let lowest = plate_low
    end
    if plate_high > highest
      let highest = plate_high
    end
  end
  foreach plate n4 n0
    meas tran held find v($copy$plate) at=$&tlast
    echo "plate $copy$plate before the last conversion: $&held V"
  end
  if index = 0
    echo "single_low_v = $&lowest"
    echo "single_high_v = $&highest"
  else
    echo "plate_low_v = $&lowest"
    echo "plate_high_v = $&highest"
  end
  let index = index + 1
end
.endc
.end
