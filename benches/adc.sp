badger-trim adc: start-up trim, 8 DC inputs, both full-scale ends, then the 8 inputs with 30 mV ripple on vdd
.include spice/sar_adc.spice
.include benches/sequencer_io.inc
.include benches/adc_fixture.inc

* start held high, so the conversions run back to back
vstart start 0 {vdd}

* timing
.param tclk = 625n
.param trst = {2.5*tclk}
.param tc0 = {18*tclk}
.param tconv = {16*tclk}
.param tswitch = {tc0 - tclk + 100n}
.param tripple = {tc0 + 11*tconv - tclk}
.param ripple = 0.03
* conversions after the dummy: 8 clean, 2 at full scale and 8 with ripple (the model bench stops after the clean 8)
.param conversions = 18
.param tstop = {tc0 + (conversions + 1)*tconv + 2*tclk}

* inputs, differential volts
.param full = 0.8
.param d0 = -0.7 d1 = -0.5 d2 = -0.3 d3 = -0.1 d4 = 0.1 d5 = 0.3 d6 = 0.5 d7 = 0.7
.param tedge = 20n
.csparam tstop = {tstop}
.csparam conversions = {conversions}
.csparam tclk = {tclk}
.csparam tend = {tstop - 20n}
.csparam tfloated = {tc0 + 2*tclk}
.csparam d0 = {d0}
.csparam d1 = {d1}
.csparam d2 = {d2}
.csparam d3 = {d3}
.csparam d4 = {d4}
.csparam d5 = {d5}
.csparam d6 = {d6}
.csparam d7 = {d7}

* input sources: conversion 0 is a dummy at d0, 1 to 8 clean, 9 and 10 at +0.8 V and -0.8 V,
* 11 to 18 with ripple
vinp_src vinp_s 0 pwl(
+ 0 {vcm+d0/2}
+ {tswitch+1*tconv} {vcm+d0/2} {tswitch+1*tconv+tedge} {vcm+d0/2}
+ {tswitch+2*tconv} {vcm+d0/2} {tswitch+2*tconv+tedge} {vcm+d1/2}
+ {tswitch+3*tconv} {vcm+d1/2} {tswitch+3*tconv+tedge} {vcm+d2/2}
+ {tswitch+4*tconv} {vcm+d2/2} {tswitch+4*tconv+tedge} {vcm+d3/2}
+ {tswitch+5*tconv} {vcm+d3/2} {tswitch+5*tconv+tedge} {vcm+d4/2}
+ {tswitch+6*tconv} {vcm+d4/2} {tswitch+6*tconv+tedge} {vcm+d5/2}
+ {tswitch+7*tconv} {vcm+d5/2} {tswitch+7*tconv+tedge} {vcm+d6/2}
+ {tswitch+8*tconv} {vcm+d6/2} {tswitch+8*tconv+tedge} {vcm+d7/2}
+ {tswitch+9*tconv} {vcm+d7/2} {tswitch+9*tconv+tedge} {vcm+full/2}
+ {tswitch+10*tconv} {vcm+full/2} {tswitch+10*tconv+tedge} {vcm-full/2}
+ {tswitch+11*tconv} {vcm-full/2} {tswitch+11*tconv+tedge} {vcm+d0/2}
+ {tswitch+12*tconv} {vcm+d0/2} {tswitch+12*tconv+tedge} {vcm+d1/2}
+ {tswitch+13*tconv} {vcm+d1/2} {tswitch+13*tconv+tedge} {vcm+d2/2}
+ {tswitch+14*tconv} {vcm+d2/2} {tswitch+14*tconv+tedge} {vcm+d3/2}
+ {tswitch+15*tconv} {vcm+d3/2} {tswitch+15*tconv+tedge} {vcm+d4/2}
+ {tswitch+16*tconv} {vcm+d4/2} {tswitch+16*tconv+tedge} {vcm+d5/2}
+ {tswitch+17*tconv} {vcm+d5/2} {tswitch+17*tconv+tedge} {vcm+d6/2}
+ {tswitch+18*tconv} {vcm+d6/2} {tswitch+18*tconv+tedge} {vcm+d7/2} )
vinn_src vinn_s 0 pwl(
+ 0 {vcm-d0/2}
+ {tswitch+1*tconv} {vcm-d0/2} {tswitch+1*tconv+tedge} {vcm-d0/2}
+ {tswitch+2*tconv} {vcm-d0/2} {tswitch+2*tconv+tedge} {vcm-d1/2}
+ {tswitch+3*tconv} {vcm-d1/2} {tswitch+3*tconv+tedge} {vcm-d2/2}
+ {tswitch+4*tconv} {vcm-d2/2} {tswitch+4*tconv+tedge} {vcm-d3/2}
+ {tswitch+5*tconv} {vcm-d3/2} {tswitch+5*tconv+tedge} {vcm-d4/2}
+ {tswitch+6*tconv} {vcm-d4/2} {tswitch+6*tconv+tedge} {vcm-d5/2}
+ {tswitch+7*tconv} {vcm-d5/2} {tswitch+7*tconv+tedge} {vcm-d6/2}
+ {tswitch+8*tconv} {vcm-d6/2} {tswitch+8*tconv+tedge} {vcm-d7/2}
+ {tswitch+9*tconv} {vcm-d7/2} {tswitch+9*tconv+tedge} {vcm-full/2}
+ {tswitch+10*tconv} {vcm-full/2} {tswitch+10*tconv+tedge} {vcm+full/2}
+ {tswitch+11*tconv} {vcm+full/2} {tswitch+11*tconv+tedge} {vcm-d0/2}
+ {tswitch+12*tconv} {vcm-d0/2} {tswitch+12*tconv+tedge} {vcm-d1/2}
+ {tswitch+13*tconv} {vcm-d1/2} {tswitch+13*tconv+tedge} {vcm-d2/2}
+ {tswitch+14*tconv} {vcm-d2/2} {tswitch+14*tconv+tedge} {vcm-d3/2}
+ {tswitch+15*tconv} {vcm-d3/2} {tswitch+15*tconv+tedge} {vcm-d4/2}
+ {tswitch+16*tconv} {vcm-d4/2} {tswitch+16*tconv+tedge} {vcm-d5/2}
+ {tswitch+17*tconv} {vcm-d5/2} {tswitch+17*tconv+tedge} {vcm-d6/2}
+ {tswitch+18*tconv} {vcm-d6/2} {tswitch+18*tconv+tedge} {vcm-d7/2} )
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

.control
set num_threads=1
save v(valid) v(cal_done) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(cal_a0) v(cal_a1) v(cal_a2) v(cal_a3) v(cal_a4)
+ v(cal_b0) v(cal_b1) v(cal_b2) v(cal_b3) v(cal_b4)
+ v(xadc.calp0) v(xadc.calp1) v(xadc.calp2) v(xadc.calp3) v(xadc.calp4)
+ v(xadc.caln0) v(xadc.caln1) v(xadc.caln2) v(xadc.caln3) v(xadc.caln4)
+ v(xadc.cmp_p) v(xadc.cmp_n)
tran 10n $&tstop

* readout bits are 0 or 1 V
let code = v(data0) + 2*v(data1) + 4*v(data2) + 8*v(data3) + 16*v(data4) + 32*v(data5) + 64*v(data6) + 128*v(data7) + 256*v(data8) + 512*v(data9)
let trimcode = v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4)
let codea = v(cal_a0) + 2*v(cal_a1) + 4*v(cal_a2) + 8*v(cal_a3) + 16*v(cal_a4)
let vcmp = v(xadc.cmp_p) - v(xadc.cmp_n)
let codeb = v(cal_b0) + 2*v(cal_b1) + 4*v(cal_b2) + 8*v(cal_b3) + 16*v(cal_b4)
meas tran tdone when v(cal_done)=0.5 rise=1
meas tran trim_word find trimcode at=$&tend
meas tran cal_a find codea at=$&tend
meas tran cal_b find codeb at=$&tend

* cal plates once the trimmed ones float (clock 1 of the first sample), which must stay inside the rails
let k = 0
while k < 5
  meas tran calp_high_$&k max v(xadc.calp$&k) from=$&tfloated to=$&tend
  meas tran calp_low_$&k min v(xadc.calp$&k) from=$&tfloated to=$&tend
  meas tran caln_high_$&k max v(xadc.caln$&k) from=$&tfloated to=$&tend
  meas tran caln_low_$&k min v(xadc.caln$&k) from=$&tfloated to=$&tend
  let k = k + 1
end

* code of conversion j is read 50 ns after its valid rises. The comparator input is read 15 ns
* before the decisions on b1 (clock 13) and b0 (clock 14), half a clock and a clock and a half
* before valid, for the residue of each code.
echo "vin_0 = $&d0"
echo "vin_1 = $&d1"
echo "vin_2 = $&d2"
echo "vin_3 = $&d3"
echo "vin_4 = $&d4"
echo "vin_5 = $&d5"
echo "vin_6 = $&d6"
echo "vin_7 = $&d7"
let j = 1
while j <= conversions
  let r = j + 1
  meas tran tvalid when v(valid)=0.5 rise=$&r
  let tread = tvalid + 50e-9
  meas tran c find code at=$&tread
  let t14 = tvalid - 0.5*$&tclk - 15e-9
  let t13 = t14 - $&tclk
  meas tran r14 find vcmp at=$&t14
  meas tran r13 find vcmp at=$&t13
  let step0 = r14 - r13
  if j <= 8
    let k = j - 1
    echo "code_clean_$&k = $&c"
    echo "residue_clean_$&k = $&r14"
    echo "step_clean_$&k = $&step0"
  end
  if j = 9
    echo "code_full_high = $&c"
    echo "residue_full_high = $&r14"
    echo "step_full_high = $&step0"
  end
  if j = 10
    echo "code_full_low = $&c"
    echo "residue_full_low = $&r14"
    echo "step_full_low = $&step0"
  end
  if j >= 11
    let k = j - 11
    echo "code_ripple_$&k = $&c"
    echo "residue_ripple_$&k = $&r14"
    echo "step_ripple_$&k = $&step0"
  end
  let j = j + 1
end
.endc
.end
