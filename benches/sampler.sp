badger-trim sampler: both sampling switches tracking a -1 dBFS sine near Nyquist into the array at mid code
.include spice/sar_adc.spice

* 100 kHz * 125/256, so the 10 ns grid holds exactly 2048 points a cycle
.param fin = 48.828125k
.param period = {1/fin}
.param amplitude = {0.8*pow(10, -1/20)}
.param cycles = 4
.param tsettle = {period/2}
.param tstep = 10n
.param tstop = {tsettle + cycles*period}
.csparam tsettle = {tsettle}
.csparam tstop = {tstop}
.csparam tstep = {tstep}
.csparam fin = {fin}
.csparam cycles = {cycles}
.csparam amplitude = {amplitude}

* differential sine through the source impedance
vinp_src vinp_s 0 sin({vcm} {amplitude/2} {fin})
vinn_src vinn_s 0 sin({vcm} {-amplitude/2} {fin})
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* supply, references and common mode as in the ADC benches
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vrp vrefp_src 0 {vrefp}
rrp vrefp_src vrefp 10
vrn vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 10
vcms vcm_src 0 {vcm}
rcm vcm_src vcm 100

* static levels for the kit buffers
vhigh high 0 {vdd}
vlow low 0 0

* Switch controls in tracking: sample on, cm off, iso off, hold on. Sample starts off for 1 us,
* as in the hold clocks of a conversion, so that the input gate's boot capacitor is charged.
vsample sample_q 0 pwl(0 0 1u 0 1.0001u {vdd})
vsample_b sample_b_q 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
xb_sample   sample   sample_q   vdd 0 sg13g2_buf_1
xb_sample_b sample_b sample_b_q vdd 0 sg13g2_buf_1
xb_cm       cm       low  vdd 0 sg13g2_buf_1
xb_cm_b     cm_b     high vdd 0 sg13g2_buf_1
xb_iso      iso      low  vdd 0 sg13g2_buf_1
xb_iso_b    iso_b    high vdd 0 sg13g2_buf_1
xb_hold     hold     high vdd 0 sg13g2_buf_1
xb_hold_b   hold_b   low  vdd 0 sg13g2_buf_1

xsw_p vinp top_p cmp_p vcm sample sample_b cm cm_b iso iso_b hold hold_b vdd 0 sample_switch
xsw_n vinn top_n cmp_n vcm sample sample_b cm cm_b iso iso_b hold hold_b vdd 0 sample_switch

* arrays
xdac top_p top_n cmp_p cmp_n lsb_p lsb_n
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ term_p term_n 0 main_dac
xcal lsb_p lsb_n calp4 calp3 calp2 calp1 calp0 caln4 caln3 caln2 caln1 caln0 0 cal_dac

* route loads outside the arrays, as in sar_adc
xroutes top_p top_n cmp_p cmp_n lsb_p lsb_n bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 term_p term_n
+ calp4 calp3 calp2 calp1 calp0 caln4 caln3 caln2 caln1 caln0 0 array_routes

* Mid code: P b9 at vrefp and b8..b0, term at vrefn, N the complement. A driver input
* that is high puts its plate at vrefn.
xb_dp9 drvp9 low vdd 0 sg13g2_buf_1
xb_dp8 drvp8 high vdd 0 sg13g2_buf_1
xb_dp7 drvp7 high vdd 0 sg13g2_buf_1
xb_dp6 drvp6 high vdd 0 sg13g2_buf_1
xb_dp5 drvp5 high vdd 0 sg13g2_buf_1
xb_dp4 drvp4 high vdd 0 sg13g2_buf_1
xb_dp3 drvp3 high vdd 0 sg13g2_buf_1
xb_dp2 drvp2 high vdd 0 sg13g2_buf_1
xb_dp1 drvp1 high vdd 0 sg13g2_buf_1
xb_dp0 drvp0 high vdd 0 sg13g2_buf_1
xb_dpt drvpt high vdd 0 sg13g2_buf_1
xb_dn9 drvn9 high vdd 0 sg13g2_buf_1
xb_dn8 drvn8 low vdd 0 sg13g2_buf_1
xb_dn7 drvn7 low vdd 0 sg13g2_buf_1
xb_dn6 drvn6 low vdd 0 sg13g2_buf_1
xb_dn5 drvn5 low vdd 0 sg13g2_buf_1
xb_dn4 drvn4 low vdd 0 sg13g2_buf_1
xb_dn3 drvn3 low vdd 0 sg13g2_buf_1
xb_dn2 drvn2 low vdd 0 sg13g2_buf_1
xb_dn1 drvn1 low vdd 0 sg13g2_buf_1
xb_dn0 drvn0 low vdd 0 sg13g2_buf_1
xb_dnt drvnt low vdd 0 sg13g2_buf_1

xdp9 drvp9 bp9 vrefp vrefn vdd 0 ref_driver
xdp8 drvp8 bp8 vrefp vrefn vdd 0 ref_driver
xdp7 drvp7 bp7 vrefp vrefn vdd 0 ref_driver
xdp6 drvp6 bp6 vrefp vrefn vdd 0 ref_driver
xdp5 drvp5 bp5 vrefp vrefn vdd 0 ref_driver
xdp4 drvp4 bp4 vrefp vrefn vdd 0 ref_driver
xdp3 drvp3 bp3 vrefp vrefn vdd 0 ref_driver
xdp2 drvp2 bp2 vrefp vrefn vdd 0 ref_driver
xdp1 drvp1 bp1 vrefp vrefn vdd 0 ref_driver
xdp0 drvp0 bp0 vrefp vrefn vdd 0 ref_driver
xdpt drvpt term_p vrefp vrefn vdd 0 ref_driver
xdn9 drvn9 bn9 vrefp vrefn vdd 0 ref_driver
xdn8 drvn8 bn8 vrefp vrefn vdd 0 ref_driver
xdn7 drvn7 bn7 vrefp vrefn vdd 0 ref_driver
xdn6 drvn6 bn6 vrefp vrefn vdd 0 ref_driver
xdn5 drvn5 bn5 vrefp vrefn vdd 0 ref_driver
xdn4 drvn4 bn4 vrefp vrefn vdd 0 ref_driver
xdn3 drvn3 bn3 vrefp vrefn vdd 0 ref_driver
xdn2 drvn2 bn2 vrefp vrefn vdd 0 ref_driver
xdn1 drvn1 bn1 vrefp vrefn vdd 0 ref_driver
xdn0 drvn0 bn0 vrefp vrefn vdd 0 ref_driver
xdnt drvnt term_n vrefp vrefn vdd 0 ref_driver

* Every cal capacitor is kept, the heaviest LSB-node load. P plates are held at vrefn
* (up_b high, down high) and N plates at vrefp (up_b low, down low).
xb_cup calp_up  high vdd 0 sg13g2_buf_1
xb_cdp calp_dn  high vdd 0 sg13g2_buf_1
xb_cun caln_up  low  vdd 0 sg13g2_buf_1
xb_cdn caln_dn  low  vdd 0 sg13g2_buf_1
xtp4 calp_up calp_dn calp4 vrefp vrefn vdd 0 ref_tristate
xtp3 calp_up calp_dn calp3 vrefp vrefn vdd 0 ref_tristate
xtp2 calp_up calp_dn calp2 vrefp vrefn vdd 0 ref_tristate
xtp1 calp_up calp_dn calp1 vrefp vrefn vdd 0 ref_tristate
xtp0 calp_up calp_dn calp0 vrefp vrefn vdd 0 ref_tristate
xtn4 caln_up caln_dn caln4 vrefp vrefn vdd 0 ref_tristate
xtn3 caln_up caln_dn caln3 vrefp vrefn vdd 0 ref_tristate
xtn2 caln_up caln_dn caln2 vrefp vrefn vdd 0 ref_tristate
xtn1 caln_up caln_dn caln1 vrefp vrefn vdd 0 ref_tristate
xtn0 caln_up caln_dn caln0 vrefp vrefn vdd 0 ref_tristate

* LSB-node resets on, as in tracking: P to vrefn, N to vrefp
xb_rpu lsbp_up high vdd 0 sg13g2_buf_1
xb_rpd lsbp_dn high vdd 0 sg13g2_buf_1
xb_rnu lsbn_up low  vdd 0 sg13g2_buf_1
xb_rnd lsbn_dn low  vdd 0 sg13g2_buf_1
xrp lsbp_up lsbp_dn lsb_p vrefp vrefn vdd 0 ref_tristate
xrn lsbn_up lsbn_dn lsb_n vrefp vrefn vdd 0 ref_tristate

.control
set num_threads=1
save v(top_p) v(top_n)
tran $&tstep $&tstop $&tsettle $&tstep

* The record goes onto the fixed grid before it is written, so the post script reads whole cycles.
linearize v(top_p) v(top_n)
let vtop = v(top_p) - v(top_n)
set wr_singlescale
set wr_vecnames
wrdata sampler_wave.txt vtop
echo "fin_hz = $&fin"
echo "record_cycles = $&cycles"
echo "amplitude_v = $&amplitude"
.endc
.end
