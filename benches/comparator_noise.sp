comparator input-referred noise at the decision bias
* noise_mv is a .noise estimate, because ngspice has no periodic noise analysis and its devices are
* silent in transient. Two parts are summed in power by python/badger_trim/noise_post.py: the
* preamplifier driven through the iso gates of the real sample switches, and the StrongARM's own
* input pair at the start of evaluation, referred to the comparator input through the preamplifier
* gain. Both are integrated from 10 kHz (one conversion) to 100 GHz, a decade above the latch
* node's pole near 9 GHz and below the models' high-frequency floor.
* The default solver stays: KLU breaks .noise.

* inputs at the common mode, sample switches open
vinp sp 0 {vcm}
vinn sn 0 {vcm}
rinp sp vinp 1k
rinn sn vinn 1k
vcmsrc vcm 0 {vcm}

* switch controls through kit buffers: iso on, sample, cm and hold off
vlogic vdl 0 {vdd}
vsw_on s_on 0 {vdd}
vsw_off s_off 0 0
xbsmp g_smp s_off vdl 0 sg13g2_buf_1
xbsmpb g_smpb s_on vdl 0 sg13g2_buf_1
xbcm g_cm s_off vdl 0 sg13g2_buf_1
xbcmb g_cmb s_on vdl 0 sg13g2_buf_1
xbiso g_iso s_on vdl 0 sg13g2_buf_1
xbisob g_isob s_off vdl 0 sg13g2_buf_1
xbhld g_hld s_off vdl 0 sg13g2_buf_1
xbhldb g_hldb s_on vdl 0 sg13g2_buf_1

vsup vdd 0 {vdd}
xswp vinp top_p cmp_p vcm g_smp g_smpb g_cm g_cmb g_iso g_isob g_hld g_hldb vdd 0 sample_switch
xswn vinn top_n cmp_n vcm g_smp g_smpb g_cm g_cmb g_iso g_isob g_hld g_hldb vdd 0 sample_switch

* sampled array on the top plates, three b9 units behind iso, bottom plates on a driven line
vbotp botp 0 0 ac 1
vbotn botn 0 0
xcarp top_p botp cap_cmim w=32u l=32u
xcarn top_n botn cap_cmim w=32u l=32u
xcisp0 cmp_p botp cap_cmim w=5.6u l=5.6u
xcisp1 cmp_p botp cap_cmim w=5.6u l=5.6u
xcisp2 cmp_p botp cap_cmim w=5.6u l=5.6u
xcisn0 cmp_n botn cap_cmim w=5.6u l=5.6u
xcisn1 cmp_n botn cap_cmim w=5.6u l=5.6u
xcisn2 cmp_n botn cap_cmim w=5.6u l=5.6u

* A floating top plate has no operating point, so 100 MOhm to vcm holds it within a few mV of
* the sampled level against the switches' leakage. With the array it makes a pole near 1 kHz,
* so little of its noise falls in the band.
rholdp top_p vcm 100meg
rholdn top_n vcm 100meg

* latch low: the StrongARM in reset, as it is while the preamplifier settles
rclk 0 clkb 1k
xbuf latch clkb vdl 0 sg13g2_buf_1
x1 cmp_p cmp_n latch comp vdd 0 comparator
xload compl comp vdl 0 sg13g2_inv_1

* StrongARM copy at the start of evaluation, sized as in the comparator
* Clock device on and reset devices held on: st is high, the outputs sit at reset and the input
* pair, gated at the preamplifier's output common mode, carries its evaluation current in
* saturation, as at the instant evaluation starts. The held reset devices give the drains a pole
* near 9 GHz, close to the bandwidth of the integration, and add noise of their own, so this part
* is an upper estimate.
vesup e_vdd 0 {vdd}
vedp e_dp 0 0.35 ac 1
vedn e_dn 0 0.35
veon e_on_gate 0 0
vereset e_reset 0 {vdd}
xesat e_st e_on_gate e_vdd e_vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xesip e_xp e_dp e_st e_vdd sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xesin e_xn e_dn e_st e_vdd sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xescp e_op e_on e_xp e_vdd sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xescn e_on e_op e_xn e_vdd sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xesnp e_op e_on 0 0 sg13_lv_nmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xesnn e_on e_op 0 0 sg13_lv_nmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xesrop e_op e_reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xesron e_on e_reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xesrxp e_xp e_reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xesrxn e_xn e_reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
set filetype=ascii

* latch copy gates at the preamplifier's output common mode
op
let output_cm = (v(x1.dp) + v(x1.dn))/2
set output_cm = $&output_cm
alter @vedp[dc] = $output_cm
alter @vedn[dc] = $output_cm
op
echo preamp_output_cm_v = $output_cm
let top_offset = 1000*(v(top_p) - v(vcm))
echo top_offset_mv = $&top_offset
let pair_current = 1e6*@n.xesip.nsg13_lv_pmos[ids]
let pair_vsd = abs(@n.xesip.nsg13_lv_pmos[vds])
let pair_vdsat = abs(@n.xesip.nsg13_lv_pmos[vdss])
echo latch_pair_current_ua = $&pair_current
echo latch_pair_vsd_v = $&pair_vsd
echo latch_pair_vdsat_v = $&pair_vdsat

* low-frequency gains
ac lin 1 10k 10k
let preamp = abs(v(x1.dp) - v(x1.dn))/abs(v(top_p) - v(top_n))
let latch = abs(v(e_xp) - v(e_xn))/abs(v(e_dp) - v(e_dn))
echo preamp_gain = $&preamp
echo latch_gain = $&latch

* Per-device noise is kept (last argument 1), and each integrated plot is written in full for the
* post script, which sums the parts and lists the largest contributors.
noise v(x1.dp, x1.dn) vbotp dec 20 10k 100G 1
write preamp_noise.raw
noise v(e_xp, e_xn) vedp dec 20 10k 100G 1
write latch_noise.raw

* power over four clocks, decision time and input capacitance
* trtol is tightened because at the default the StrongARM can resolve the wrong way with 1 ns steps.
option trtol=1
tran 1n 3220n
meas tran supply_current avg i(vsup2) from=100n to=2600n
let supply = -1e6*supply_current*mean(v(vdd2))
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
