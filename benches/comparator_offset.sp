comparator offset by trip-point bisection, driven as sar_adc drives it
.param vd=0

* At the default trtol the latch can resolve the wrong way (0.06 mV off on one seed at ss_cold).
.option trtol=1

* Each input as in the converting ADC: the top plate (about 1.6 pF: 28 Cu of the MSB segment, the
* LSB segment behind the bridge and the routes) joined to the comparator node through the
* sample_switch's own iso gate, with the 3 Cu of b9 and the route on the comparator node. The
* bottom plates sit on driven references, so each capacitor goes to ground here. The DC input is
* set on the top plate through 10 Meg, whose 16 us time constant leaves the plate floating over
* the 1 us run, as the charge-conserving top plate is in the ADC.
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

* both sampling switches as during a conversion: input, cm and hold gates off, iso on
xsw_p vcmin top_p cmp_p vcmin 0 vdd 0 vdd vdd 0 0 vdd vdd 0 sample_switch
xsw_n vcmin top_n cmp_n vcmin 0 vdd 0 vdd vdd 0 0 vdd vdd 0 sample_switch
vcmsrc vcmin 0 {vcm}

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

* Bisection over +/-16 mV to 62.5 uV, judged on the second decision of each run, so that each
* decision follows one at the same input. An offset outside the range prints no number. The 2 ns
* step limit gives the offsets of 1 ns; at 5 ns one seed at ss_cold stopped on a timestep too
* small, with the output latch balanced from the run's first decision.
let lo = -0.016
let hi = 0.016
let step = 0
while step < 9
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
