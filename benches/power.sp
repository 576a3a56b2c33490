badger-trim power: one trimmed conversion cycle at 100 kS/s
.include spice/sar_adc.spice
.include benches/sequencer_io.inc
.include benches/adc_fixture.inc

* start held high, so the conversions run back to back
vstart start 0 {vdd}

* timing: the second conversion after the trim is measured
.param tclk = 625n
.param trst = {2.5*tclk}
.param tc0 = {18*tclk}
.param tconv = {16*tclk}
.param tfrom = {tc0 + tconv}
.param tto = {tc0 + 2*tconv}
.param tstop = {tto + tclk}
.param tripple = 1
.param ripple = 0
.csparam tfrom = {tfrom}
.csparam tto = {tto}
.csparam tstop = {tstop}

* a mid-scale input, 0.3 V differential
vinp_src vinp_s 0 {vcm+0.15}
vinn_src vinn_s 0 {vcm-0.15}
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

.control
set num_threads=1
save v(vdd_src) v(vrefp_src) v(vrefn_src) v(vcm_src) v(vinp_s) v(vinn_s) i(vsup) i(vrp) i(vrn) i(vcms) i(vinp_src) i(vinn_src)
tran 10n $&tstop

* charge drawn from each source over one conversion
meas tran q_vdd integ i(vsup) from=$&tfrom to=$&tto
meas tran q_vrefp integ i(vrp) from=$&tfrom to=$&tto
meas tran q_vrefn integ i(vrn) from=$&tfrom to=$&tto
meas tran q_vcm integ i(vcms) from=$&tfrom to=$&tto
meas tran q_vinp integ i(vinp_src) from=$&tfrom to=$&tto
meas tran q_vinn integ i(vinn_src) from=$&tfrom to=$&tto
let period = tto - tfrom
echo "period_s = $&period"
meas tran vdd_v avg v(vdd_src) from=$&tfrom to=$&tto
meas tran vrefp_v avg v(vrefp_src) from=$&tfrom to=$&tto
meas tran vrefn_v avg v(vrefn_src) from=$&tfrom to=$&tto
meas tran vcm_v avg v(vcm_src) from=$&tfrom to=$&tto
meas tran vinp_v avg v(vinp_s) from=$&tfrom to=$&tto
meas tran vinn_v avg v(vinn_s) from=$&tfrom to=$&tto
.endc
.end
