comparator input-referred noise at the decision bias
* noise_mv is a .noise estimate, because ngspice has no periodic noise analysis and its devices are
* silent in transient. We hold latch high with both inputs at vcm, so the StrongARM sits at its
* metastable point, the start of a decision. Its input devices then load the preamplifier and add
* their own noise at its outputs. The output noise is integrated from 10 kHz (one conversion) to
* 10 GHz, well past the preamplifier pole, and referred to the input with the preamplifier gain.

* inputs through a low source impedance, so the source adds no noise of its own
vinp sp 0 {vcm} ac 1
vinn sn 0 {vcm}
rinp sp inp 100
rinn sn inn 100
xcinp inp 0 cap_cmim w=32u l=32u
xcinn inn 0 cap_cmim w=32u l=32u

* latch held high through the sequencer's buffer
vlogic vdl 0 {vdd}
rclk vdl clkb 1k
xbuf latch clkb vdl 0 sg13g2_buf_1

vsup vdd 0 {vdd}
x1 inp inn latch comp vdd 0 comparator
xload compl comp vdl 0 sg13g2_inv_1

* second copy for power, decision time and input capacitance
* Its decisions alternate every clock, and a differential step of 10 mV at 3100 ns, with latch
* low, gives the charge per side.
vinp2 sp2 0 pwl(0 {vcm+0.5m} 500n {vcm+0.5m} 501n {vcm-0.5m} 1100n {vcm-0.5m} 1101n {vcm+0.5m}
+ 1700n {vcm+0.5m} 1701n {vcm-0.5m} 2300n {vcm-0.5m} 2301n {vcm} 3100n {vcm} 3101n {vcm+5m})
vinn2 sn2 0 pwl(0 {vcm-0.5m} 500n {vcm-0.5m} 501n {vcm+0.5m} 1100n {vcm+0.5m} 1101n {vcm-0.5m}
+ 1700n {vcm-0.5m} 1701n {vcm+0.5m} 2300n {vcm+0.5m} 2301n {vcm} 3100n {vcm} 3101n {vcm-5m})
rinp2 sp2 inp2 1k
rinn2 sn2 inn2 1k
vclk2 clk2 0 pulse(0 {vdd} 100n 2n 2n 310.5n 625n)
rclk2 clk2 clkb2 1k
xbuf2 latch2 clkb2 vdl 0 sg13g2_buf_1
vsup2 vdd2 0 {vdd}
x2 inp2 inn2 latch2 comp2 vdd2 0 comparator
xload2 compl2 comp2 vdl 0 sg13g2_inv_1

.control
set num_threads=1

* decision bias and preamplifier gain
ac lin 1 10k 10k
let gain0 = abs(v(x1.dp) - v(x1.dn))
echo preamp_gain = $&gain0

* output noise over the band
noise v(x1.dp, x1.dn) vinp dec 20 10k 10G 40
let output_noise = 1000*noise2.onoise_total
echo output_noise_mv = $&output_noise
let rms = 1000*noise2.onoise_total/ac1.gain0
echo noise_mv = $&rms

* power over four clocks, decision time and input capacitance
* trtol is tightened because at the default the StrongARM can resolve the wrong way with 1 ns steps.
option trtol=1
tran 1n 3220n
meas tran supply_current avg i(vsup2) from=100n to=2600n
let supply = -1e6*supply_current*{vdd}
echo supply_uw = $&supply
let latch_level = v(latch2)/{vdd}
let comp_level = v(comp2)/{vdd}
meas tran latch_to_comp trig latch_level val=0.5 td=1300n rise=1 targ comp_level val=0.5 td=1300n rise=1
let decision_time = 1e9*latch_to_comp
echo decision_time_ns = $&decision_time
meas tran input_charge integ i(vinp2) from=3090n to=3220n
let input_cap = -1e15*input_charge/5m
echo input_cap_ff = $&input_cap

.endc
.end
