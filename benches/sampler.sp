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

* Switch controls in tracking: sample on, cm off, iso off, hold on. Sample starts on and is off
* from 0.5 us to 1 us, as in the hold clocks of a conversion. The input gate's clock doubler is
* only lifted by a rising sample_b, and without one the boot capacitor charges to about vdd - vth.
vsample sample_q 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0 1u 0 1.0001u {vdd})
vsample_b sample_b_q 0 pwl(0 0 0.5u 0 0.5001u {vdd} 1u {vdd} 1.0001u 0)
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

.include benches/array_load.inc

* Mid code: P b9 at vrefp and b8..b0, term at vrefn, N the complement. LSB-node resets on, as
* in tracking: P to vrefn, N to vrefp.
vdrvp9 drvp9_q 0 0
vdrvp  drvp_q  0 {vdd}
vdrvn9 drvn9_q 0 {vdd}
vdrvn  drvn_q  0 0
vlsbp  lsbp_q  0 {vdd}
vlsbn  lsbn_q  0 0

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
