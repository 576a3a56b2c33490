comparator noise from decisions with seeded noise sources
* A cross-check of the comparator_noise estimate. Each input pair device and each latch input
* device gets a Gaussian drain current source, white up to about 100 MHz, sized from the .noise
* density of a copy of that stage at the decision bias. Two comparators decide 400 times each at
* inputs 0.1 mV either side of the noiseless trip point, and
* python/badger_trim/noise_transient_post.py infers the rms noise from the fractions of ones.
* The sources carry no flicker noise, which the .noise estimate includes from 10 kHz.
.param vd_a=0 vd_b=0
.param sigma_pair=0 sigma_latch=0
.param hold=2n
.param decisions=400
.param tdecide=625n
.csparam decisions = {decisions}
.csparam tdecide = {tdecide}
.csparam hold = {hold}
.csparam supply = {vdd}
.option trtol=1

* comparator with a drain noise source on each input and latch input device
* The devices are copied from spice/comparator.spice, and tests/test_noise_transient.py checks that
* the copy still matches.
.subckt comparator_noisy inp inn latch comp vdd vss
xmli_p latchb latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmli_n latchb latch vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt cs latchb tail vdd sg13_lv_pmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcp tail opb tail_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcn tail_mid onb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp dp inp cs cs sg13_lv_pmos w=12.5u l=1u ng=2 as=4.25p ad=2.38p ps=26.4u pd=13.3u
xmn dn inn cs cs sg13_lv_pmos w=12.5u l=1u ng=2 as=4.25p ad=2.38p ps=26.4u pd=13.3u
xmnp dn inp dn cs sg13_lv_pmos w=6.2u l=0.13u ng=1 as=2.11p ad=2.11p ps=13.1u pd=13.1u
xmnn dp inn dp cs sg13_lv_pmos w=6.2u l=0.13u ng=1 as=2.11p ad=2.11p ps=13.1u pd=13.1u
xcdp dp vss cap_cmim w=5u l=5u
xcdn dn vss cap_cmim w=5u l=5u
xmrp dp latchb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrn dn latchb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlip xp dp vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlin xn dn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcxp xp vss cap_cmim w=3u l=3u
xcxn xn vss cap_cmim w=3u l=3u
xlnp op on xp vss sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlnn on op xn vss sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpp op on vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpn on op vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpop op latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpon on latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpxp xp latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpxn xn latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiop opb op vdd vss sg13g2_inv_1
xion onb on vdd vss sg13g2_inv_1
xnorq comp opb compb vdd vss sg13g2_nor2_1
xnorqb compb onb comp vdd vss sg13g2_nor2_1

* noise sources
inoise_p cs dp dc 0 trrandom(2 {hold} 0 {sigma_pair} 0)
inoise_n cs dn dc 0 trrandom(2 {hold} 0 {sigma_pair} 0)
inoise_lp xp vss dc 0 trrandom(2 {hold} 0 {sigma_latch} 0)
inoise_ln xn vss dc 0 trrandom(2 {hold} 0 {sigma_latch} 0)
.ends comparator_noisy

* two comparators through the top-plate impedance
vinp_a sp_a 0 {vcm+vd_a/2}
vinn_a sn_a 0 {vcm-vd_a/2}
rinp_a sp_a inp_a 10k
rinn_a sn_a inn_a 10k
xcinp_a inp_a 0 cap_cmim w=32u l=32u
xcinn_a inn_a 0 cap_cmim w=32u l=32u
vinp_b sp_b 0 {vcm+vd_b/2}
vinn_b sn_b 0 {vcm-vd_b/2}
rinp_b sp_b inp_b 10k
rinn_b sn_b inn_b 10k
xcinp_b inp_b 0 cap_cmim w=32u l=32u
xcinn_b inn_b 0 cap_cmim w=32u l=32u

* The edges sit off the noise sources' 2 ns grid. A clock edge within femtoseconds of a noise step
* stopped an earlier run with a time step too small after 320 decisions.
vclk clk 0 pulse(0 {vdd} 100.3n 2n 2n 310.5n {tdecide})
rclk clk clkb 1k
xbuf latch clkb vdl 0 sg13g2_buf_1
vsup vdd 0 {vdd}
vlogic vdl 0 {vdd}
xa inp_a inn_a latch comp_a vdd 0 comparator_noisy
xb inp_b inn_b latch comp_b vdd 0 comparator_noisy
xload_a compl_a comp_a vdl 0 sg13g2_inv_1
xload_b compl_b comp_b vdl 0 sg13g2_inv_1

* stage copies at the decision bias, drains held, drain currents copied into 1 Ohm
vcmsrc vcm 0 {vcm}
vqsup q_vdd 0 {vdd}
vqin q_in 0 {vcm} ac 1
xq_tail q_cs 0 q_tail q_vdd sg13_lv_pmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq_cutp q_tail 0 q_tail_mid q_vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq_cutn q_tail_mid 0 q_vdd q_vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq_p q_dp q_in q_cs q_cs sg13_lv_pmos w=12.5u l=1u ng=2 as=4.25p ad=2.38p ps=26.4u pd=13.3u
xq_n q_dn vcm q_cs q_cs sg13_lv_pmos w=12.5u l=1u ng=2 as=4.25p ad=2.38p ps=26.4u pd=13.3u
vqdp q_dp 0 0.4
vqdn q_dn 0 0.4
hqp q_outp 0 vqdp 1
hqn q_outn 0 vqdn 1
vrsup r_vdd 0 {vdd}
vrin r_in 0 0.4 ac 1
xr_lip r_xp r_in 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vrxp r_xp 0 {vdd}
hrp r_outp 0 vrxp 1

.control
set num_threads=1
* Figures are carried between analyses in shell variables, because destroy all clears vectors.
set hold_s = $&hold
set supply_v = $&supply
set count = $&decisions
set clock_s = $&tdecide

* drain level at the decision, from a noiseless clock
save comp_a latch xa.latchb xa.dp xa.dn xa.xp xa.xn
tran 0.2n 1000n
let xlow = ((v(xa.xp) + v(xa.xn))/2 - abs(v(xa.xp) - v(xa.xn))/2)/$supply_v
let drain_cm = (v(xa.dp) + v(xa.dn))/2
meas tran decide when xlow=0.9 fall=1 td=700n
meas tran level find drain_cm at=$&decide
set level_v = $&level
echo decision_level_v = $level_v

* source densities at 10 MHz, in the white part, from the stage copies at that level
* Half the power of the differential drain current is each pair device's own, without the tail's
* common-mode share.
delete all
save all
alter @vqdp[dc] = $level_v
alter @vqdn[dc] = $level_v
alter @vrin[dc] = $level_v
noise v(q_outp, q_outn) vqin lin 1 10meg 10meg
let pair_density = onoise_spectrum/sqrt(2)
set pair_density = $&pair_density
noise v(r_outp) vrin lin 1 10meg 10meg
let latch_density = onoise_spectrum
set latch_density = $&latch_density
let pair_sigma = $pair_density/sqrt(2*$hold_s)
let latch_sigma = $latch_density/sqrt(2*$hold_s)
set pair_sigma = $&pair_sigma
set latch_sigma = $&latch_sigma
echo pair_density = $pair_density
echo latch_density = $latch_density
echo sigma_pair_a = $pair_sigma
echo sigma_latch_a = $latch_sigma
destroy all
setplot const

* trip point of comparator a without noise, bisection over +/-5 mV to 2.5 uV
let lo = -0.005
let hi = 0.005
let step = 0
while step < 12
  let mid = (lo + hi)/2
  alterparam vd_a = $&mid
  reset
  save comp_a
  tran 1n 1000n
  let decision = v(comp_a)[length(v(comp_a))-1]
  if decision > 0.5*$supply_v
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  setplot const
  let step = step + 1
end
let trip = (lo + hi)/2
let trip_mv = 1000*trip
echo noiseless_trip_mv = $&trip_mv

* decisions with noise 0.1 mV either side of the trip point
let input_a = trip - 0.1e-3
let input_b = trip + 0.1e-3
let input_a_mv = 1000*input_a
let input_b_mv = 1000*input_b
echo input_a_mv = $&input_a_mv
echo input_b_mv = $&input_b_mv
alterparam vd_a = $&input_a
alterparam vd_b = $&input_b
alterparam sigma_pair = $pair_sigma
alterparam sigma_latch = $latch_sigma
reset
save comp_a comp_b
let tstop = ($count + 2)*$clock_s
tran $clock_s $&tstop 0 1n

* comp holds each decision through the reset, so the sample at the start of clock k is the
* decision of clock k-1, at a full logic level; the first decision is dropped
linearize v(comp_a) v(comp_b)
let available = length(v(comp_a)) - 2
if available > $count
  let available = $count
end
let last = available + 1
let ones_a = floor(available*mean(v(comp_a)[2,$&last])/$supply_v + 0.5)
let ones_b = floor(available*mean(v(comp_b)[2,$&last])/$supply_v + 0.5)
echo ones_a = $&ones_a
echo ones_b = $&ones_b
echo decisions_a = $&available
echo decisions_b = $&available
.endc
.end
