comparator input-referred noise at the decision bias
* noise_mv is a .noise estimate, because ngspice has no periodic noise analysis and its devices are
* silent in transient. The preamplifier integrates its differential drain current for a window T,
* so its part is the .noise spectrum of that current at the decision bias, weighted by the window's
* sinc^2 (a noise bandwidth of 1/2T) and referred to the input through its gm. The latch inputs
* integrate on xp and xn in the same way for their own window, and are referred through the
* integrator gain. python/badger_trim/noise_post.py sums the two in power, from 10 kHz (one
* conversion) up. The windows, the drain level at the decision and the integrator gain come
* from a transient of the real comparator.
* The default solver stays: KLU breaks .noise.
.csparam corner_vdd = {vdd}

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

* preamplifier copy at the decision bias, sized as in the comparator
* Tail on and the drains held at their level at the decision by sources whose currents, copied
* into noiseless 1 Ohm transresistances, are the integrated currents. The integration capacitors
* sit on held nodes, so they are left out.
vasup a_vdd 0 {vdd}
xa_tail a_cs 0 a_tail a_vdd sg13_lv_pmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_cutp a_tail 0 a_tail_mid a_vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa_cutn a_tail_mid 0 a_vdd a_vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa_p a_dp cmp_p a_cs a_cs sg13_lv_pmos w=12.5u l=1u ng=2 as=4.25p ad=2.38p ps=26.4u pd=13.3u
xa_n a_dn cmp_n a_cs a_cs sg13_lv_pmos w=12.5u l=1u ng=2 as=4.25p ad=2.38p ps=26.4u pd=13.3u
xa_np a_dn cmp_p a_dn a_cs sg13_lv_pmos w=6.2u l=0.13u ng=1 as=2.11p ad=2.11p ps=13.1u pd=13.1u
xa_nn a_dp cmp_n a_dp a_cs sg13_lv_pmos w=6.2u l=0.13u ng=1 as=2.11p ad=2.11p ps=13.1u pd=13.1u
vadp a_dp 0 0.4
vadn a_dn 0 0.4
hap a_outp 0 vadp 1
han a_outn 0 vadn 1

* latch input copy at the decision, sized as in the comparator
* Inputs at the drain level of the decision and drains held at their precharge level, with the
* drain currents copied as above. These devices integrate on xp and xn until the latch outputs split.
vesup e_vdd 0 {vdd}
vedp e_dp 0 0.4 ac 1
vedn e_dn 0 0.4
xelip e_xp e_dp 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xelin e_xn e_dn 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vexp e_xp 0 {vdd}
vexn e_xn 0 {vdd}
hep e_outp 0 vexp 1
hen e_outn 0 vexn 1

* real comparator for the window, the gain, power, decision time and input capacitance
* Its decisions alternate every clock, and a differential step of 10 mV at 3100 ns, with latch
* low, gives the charge per side. Half the difference of the two input currents is taken, because
* cs still discharges through the pair then and draws a common-mode current through the gates.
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

* third copy with latch held low, for the leakage
rclk3 0 clkb3 1k
xbuf3 latch3 clkb3 vdl 0 sg13g2_buf_1
vsup3 vdd3 0 {vdd}
x3 vcm vcm latch3 comp3 vdd3 0 comparator
xload3 compl3 comp3 vdl 0 sg13g2_inv_1

.control
set num_threads=1
set filetype=ascii

* windows, drain level and integrator gain from decisions at +1 mV (1350 ns) and -1 mV (1975 ns)
* The preamplifier's window runs from the tail switch turning on to the first latch input drain
* leaving its precharge by a tenth of vdd, and the latch's from there to the first output at half vdd.
* trtol is tightened because at the default the latch can resolve the wrong way with 1 ns steps.
option trtol=1
save vdd latch2 comp2 x2.latchb x2.dp x2.dn x2.xp x2.xn x2.op x2.on i(vsup2) i(vsup3) i(vinp2) i(vinn2) top_p top_n vcm a_outp a_outn e_outp e_outn e_dp e_dn
tran 0.2n 3220n
let tail_on = v(x2.latchb)/{vdd}
let xlow = ((v(x2.xp) + v(x2.xn))/2 - abs(v(x2.xp) - v(x2.xn))/2)/{vdd}
let olow = ((v(x2.op) + v(x2.on))/2 - abs(v(x2.op) - v(x2.on))/2)/{vdd}
let drain_cm = (v(x2.dp) + v(x2.dn))/2
let drain_diff = v(x2.dp) - v(x2.dn)
meas tran start_plus when tail_on=0.5 fall=1 td=1300n
meas tran decide_plus when xlow=0.9 fall=1 td=1300n
meas tran start_minus when tail_on=0.5 fall=1 td=1925n
meas tran decide_minus when xlow=0.9 fall=1 td=1925n
meas tran split_plus when olow=0.5 fall=1 td=1300n
meas tran split_minus when olow=0.5 fall=1 td=1925n
meas tran level_plus find drain_cm at=$&decide_plus
meas tran level_minus find drain_cm at=$&decide_minus
meas tran diff_plus find drain_diff at=$&decide_plus
meas tran diff_minus find drain_diff at=$&decide_minus
let window = 0.5e9*(decide_plus - start_plus + decide_minus - start_minus)
let decision_level = 0.5*(level_plus + level_minus)
let integrator_gain = abs(diff_minus - diff_plus)/2e-3
echo integration_time_ns = $&window
let latch_window = 0.5e9*(split_plus - decide_plus + split_minus - decide_minus)
echo latch_window_ns = $&latch_window
echo decision_level_v = $&decision_level
echo preamp_gain = $&integrator_gain

* power over four decisions, and leakage with latch low
meas tran supply_current avg i(vsup2) from=100n to=2600n
let supply = -1e6*supply_current*corner_vdd
echo supply_uw = $&supply
let energy = supply*625e-9*1e9
echo energy_per_decision_fj = $&energy
meas tran idle_current avg i(vsup3) from=2000n to=3200n
let idle = -1e9*idle_current
echo idle_current_na = $&idle

* decision time and input capacitance
let latch_level = v(latch2)/{vdd}
let comp_level = v(comp2)/{vdd}
meas tran latch_to_comp trig latch_level val=0.5 td=1300n rise=1 targ comp_level val=0.5 td=1300n rise=1
let decision_time = 1e9*latch_to_comp
echo decision_time_ns = $&decision_time
let input_current = (i(vinp2) - i(vinn2))/2
meas tran input_charge integ input_current from=3090n to=3220n
let input_cap = -1e15*input_charge/5m
echo input_cap_ff = $&input_cap

* both copies at the drain level of the decision, every vector saved again for the noise runs
delete all
save all
alter @vadp[dc] = $&decision_level
alter @vadn[dc] = $&decision_level
alter @vedp[dc] = $&decision_level
alter @vedn[dc] = $&decision_level
op
let top_offset = 1000*(v(top_p) - v(vcm))
echo top_offset_mv = $&top_offset
let pair_current = 1e6*@n.xa_p.nsg13_lv_pmos[ids]
let pair_vsd = abs(@n.xa_p.nsg13_lv_pmos[vds])
let pair_vdsat = abs(@n.xa_p.nsg13_lv_pmos[vdss])
echo pair_current_ua = $&pair_current
echo pair_vsd_v = $&pair_vsd
echo pair_vdsat_v = $&pair_vdsat
let latch_pair_current = 1e6*@n.xelip.nsg13_lv_nmos[ids]
let latch_pair_vsd = abs(@n.xelip.nsg13_lv_nmos[vds])
let latch_pair_vdsat = abs(@n.xelip.nsg13_lv_nmos[vdss])
echo latch_pair_current_ua = $&latch_pair_current
echo latch_pair_vsd_v = $&latch_pair_vsd
echo latch_pair_vdsat_v = $&latch_pair_vdsat

* low-frequency transconductances
ac lin 1 10k 10k
let preamp_gm = 1e6*abs(v(a_outp) - v(a_outn))/abs(v(top_p) - v(top_n))
let latch_gm = 1e6*abs(v(e_outp) - v(e_outn))/abs(v(e_dp) - v(e_dn))
echo preamp_gm_us = $&preamp_gm
echo latch_gm_us = $&latch_gm

* Per-device noise is kept (last argument 1), and both spectra are written for the window weighting.
noise v(a_outp, a_outn) vbotp dec 20 10k 100G 1
setplot noise1
write preamp_spectrum.raw
noise v(e_outp, e_outn) vedp dec 20 10k 100G 1
setplot noise3
write latch_spectrum.raw

.endc
.end
