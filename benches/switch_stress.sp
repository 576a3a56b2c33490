badger-trim switch stress: both sampling switches through two samples at each input end, device nodes saved
.include spice/sar_adc.spice

* Four conversions of 16 clocks after 1 us with sample off, so that the boot capacitor starts
* charged. The inputs sit at the range ends (vinp 0.9 V, vinn 0.1 V) for two samples and swap
* during the hold of the second, so every device of both cells sees both ends. In each
* conversion the DAC moves at clock 6 to the code that balances the input, as the search ends,
* and returns to mid code at clock 15.
.param tclk = 625n
.param tstart = 1u
.param tconv = {16*tclk}
.param edge = 100p
.param tstop = {tstart + 4*tconv}
.param tswap = {tstart + tconv + 5*tclk}
.csparam tstop = {tstop}
.csparam supply = {vdd}

* inputs through the source impedance
vinp_src vinp_s 0 pwl(0 0.9 {tswap} 0.9 {tswap+1u} 0.1)
vinn_src vinn_s 0 pwl(0 0.1 {tswap} 0.1 {tswap+1u} 0.9)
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

vhigh high 0 {vdd}
vlow low 0 0

* Sequencer outputs with flop-like edges. Sample and the LSB-node resets are on for clocks 0 to
* 3, hold opens at the falling edge of clock 4, iso is on from clock 5 to the falling edge of
* clock 15, where hold closes again, and cm stays off.
vsample   sample_q   0 pulse(0 {vdd} {tstart} {edge} {edge} {4*tclk-edge} {tconv})
vsample_b sample_b_q 0 pulse({vdd} 0 {tstart} {edge} {edge} {4*tclk-edge} {tconv})
vhold     hold_q     0 pulse({vdd} 0 {tstart+4.5*tclk} {edge} {edge} {11*tclk-edge} {tconv})
vhold_b   hold_b_q   0 pulse(0 {vdd} {tstart+4.5*tclk} {edge} {edge} {11*tclk-edge} {tconv})
viso      iso_q      0 pulse(0 {vdd} {tstart+5*tclk} {edge} {edge} {10.5*tclk-edge} {tconv})
viso_b    iso_b_q    0 pulse({vdd} 0 {tstart+5*tclk} {edge} {edge} {10.5*tclk-edge} {tconv})
xb_sample   sample   sample_q   vdd 0 sg13g2_buf_1
xb_sample_b sample_b sample_b_q vdd 0 sg13g2_buf_1
xb_cm       cm       low        vdd 0 sg13g2_buf_1
xb_cm_b     cm_b     high       vdd 0 sg13g2_buf_1
xb_iso      iso      iso_q      vdd 0 sg13g2_buf_1
xb_iso_b    iso_b    iso_b_q    vdd 0 sg13g2_buf_1
xb_hold     hold     hold_q     vdd 0 sg13g2_buf_1
xb_hold_b   hold_b   hold_b_q   vdd 0 sg13g2_buf_1

xsw_p vinp top_p cmp_p vcm sample sample_b cm cm_b iso iso_b hold hold_b vdd 0 sample_switch
xsw_n vinn top_n cmp_n vcm sample sample_b cm cm_b iso iso_b hold hold_b vdd 0 sample_switch

.include benches/array_load.inc

* DAC: b9 falls on P and rises on N to balance vinp 0.9 V, b8..b0 rise on P and fall on N to
* balance vinp 0.1 V
vdrvp9 drvp9_q 0 pulse(0 {vdd} {tstart+6*tclk} {edge} {edge} {9*tclk-edge} {tconv} 2)
vdrvn9 drvn9_q 0 pulse({vdd} 0 {tstart+6*tclk} {edge} {edge} {9*tclk-edge} {tconv} 2)
vdrvp  drvp_q  0 pulse({vdd} 0 {tstart+2*tconv+6*tclk} {edge} {edge} {9*tclk-edge} {tconv} 2)
vdrvn  drvn_q  0 pulse(0 {vdd} {tstart+2*tconv+6*tclk} {edge} {edge} {9*tclk-edge} {tconv} 2)
vlsbp  lsbp_q  0 pulse(0 {vdd} {tstart} {edge} {edge} {4*tclk-edge} {tconv})
vlsbn  lsbn_q  0 pulse({vdd} 0 {tstart} {edge} {edge} {4*tclk-edge} {tconv})

.control
set num_threads=1
* every node of both cells; switch_stress_post.py reads the devices from the subcircuit
save v(vinp) v(vinn) v(top_p) v(top_n) v(cmp_p) v(cmp_n) v(vcm) v(vdd)
+ v(sample) v(sample_b) v(cm) v(cm_b) v(iso) v(iso_b) v(hold) v(hold_b)
+ v(xsw_p.gate) v(xsw_p.boot) v(xsw_p.base) v(xsw_p.pass) v(xsw_p.mid) v(xsw_p.lift) v(xsw_p.lift_b)
+ v(xsw_n.gate) v(xsw_n.boot) v(xsw_n.base) v(xsw_n.pass) v(xsw_n.mid) v(xsw_n.lift) v(xsw_n.lift_b)
* A 2 ns step limit gives the same three figures as 1 ns to four digits at tt and ss_cold, in half
* the time; the edges are resolved by the error control either way.
tran 0.1n $&tstop 0 2n
set wr_singlescale
set wr_vecnames
wrdata switch_wave.txt all
echo "supply_v = $&supply"
echo "stop_s = $&tstop"
.endc
.end
