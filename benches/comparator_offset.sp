comparator offset by trip-point bisection, driven as sar_adc drives it
.param vd=0

* At the default trtol the latch can resolve the wrong way (0.06 mV off on one seed at ss_cold).
.option trtol=1

* Each input as in the converting ADC: the top plate (about 1.6 pF: 28 Cu of the MSB segment, the
* LSB segment behind the bridge and the routes) joined to the comparator node through the iso
* gate, with the 3 Cu of b9 and the route on the comparator node. The bottom plates sit on driven
* references, so each capacitor goes to ground here. The DC input is set on the top plate through
* 10 Meg, whose 16 us time constant leaves the plate floating over the 1 us run, as the
* charge-conserving top plate is in the ADC.
vinp sp 0 {vcm+vd/2}
vinn sn 0 {vcm-vd/2}
rinp sp top_p 10meg
rinn sn top_n 10meg
xtop_p top_p 0 cap_cmim w=32u l=32u
xtop_n top_n 0 cap_cmim w=32u l=32u
xcmp_p0 cmp_p 0 cap_cmim w=5.6u l=5.6u
xcmp_p1 cmp_p 0 cap_cmim w=5.6u l=5.6u
xcmp_p2 cmp_p 0 cap_cmim w=5.6u l=5.6u
xcmp_n0 cmp_n 0 cap_cmim w=5.6u l=5.6u
xcmp_n1 cmp_n 0 cap_cmim w=5.6u l=5.6u
xcmp_n2 cmp_n 0 cap_cmim w=5.6u l=5.6u
ccmp_p cmp_p 0 3.5f
ccmp_n cmp_n 0 3.5f

* The sample_switch's iso gate (xmin, xmip), on, copied here at the cell's sizes (a test holds the
* copies to them). The cell's other devices on these nodes are off during a conversion and add a
* few fF of junction against 150 fF and 1.6 pF. With the whole cell the sigma over 90 seeds at
* ss_cold was 1.00 mV, against 1.05 mV with the copies, in twice the time; the draws of a seed
* differ between the two, since they follow the instances.
xmin_p top_p vdd cmp_p 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmip_p top_p 0 cmp_p vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmin_n top_n vdd cmp_n 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmip_n top_n 0 cmp_n vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* latch clock through the buffer that sar_adc puts on latch, one strobe a 1.6 MHz clock; the
* second strobe is judged just before latch falls, when the sequencer reads comp
vclk clk 0 pulse(0 {vdd} 20n 2n 2n 310.5n 625n)
xbuf latch clk vdl 0 sg13g2_buf_1

vsup vdd 0 {vdd}
vlogic vdl 0 {vdd}
x1 cmp_p cmp_n latch comp vdd 0 comparator

* sequencer input load
xload compl comp vdl 0 sg13g2_inv_1

.control
set num_threads=1
save v(comp)

* Bisection over +/-16 mV to 125 uV, judged on the second decision of each run, so that each
* decision follows one at the same input. An offset outside the range prints no number. At a 5 ns
* step limit one seed at ss_cold stopped on a timestep too small, with the output latch balanced
* from the run's first decision; at 2 ns every seed runs.
let lo = -0.016
let hi = 0.016
let step = 0
while step < 8
  let mid = (lo + hi)/2
  alterparam vd = $&mid
  reset
  tran 2n 950n
  let decision = v(comp)[length(v(comp))-1]
  if decision > 0.5
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end

if lo < -0.01599 or hi > 0.01599
  echo offset_mv = outside the bisection range
else
  let offset = 1000*(lo + hi)/2
  echo offset_mv = $&offset
end
.endc
.end
