badger-trim power: one trimmed conversion at 100 kS/s, then idle with start low
.include spice/sar_adc.spice
.include benches/sequencer_io.inc
.include benches/adc_fixture.inc

* timing: the second conversion after the trim is measured, start falls inside it, and the
* idle window begins 10 us after it ends
.param tclk = 625n
.param trst = {2.5*tclk}
.param tc0 = {18*tclk}
.param tconv = {16*tclk}
.param tfrom = {tc0 + tconv}
.param tto = {tc0 + 2*tconv}
.param tstart_low = {tfrom + 8.5*tclk}
.param tidle_from = {tto + 10u}
.param tidle_to = {tidle_from + 20u}
.param tstop = {tidle_to + tclk}
.param tripple = 1
.param ripple = 0
.csparam tclk = {tclk}
.csparam tfrom = {tfrom}
.csparam tto = {tto}
.csparam tidle_from = {tidle_from}
.csparam tidle_to = {tidle_to}
.csparam tstop = {tstop}

* a mid-scale input, 0.3 V differential
vinp_src vinp_s 0 {vcm+0.15}
vinn_src vinn_s 0 {vcm-0.15}
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* conversion requests held through the trim and into the measured conversion
vstart start_src 0 pwl(0 {vdd} {tstart_low} {vdd} {tstart_low+2n} 0)
rstart start_src start 50
cstart start 0 20f

.control
set num_threads=1
save v(vdd_src) v(vrefp_src) v(vrefn_src) v(vcm_src) v(vinp_s) v(vinn_s) i(vsup) i(vrp) i(vrn) i(vcms) i(vinp_src) i(vinn_src)
+ v(valid) v(sample) v(latch)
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

* the same over the idle window
meas tran q_idle_vdd integ i(vsup) from=$&tidle_from to=$&tidle_to
meas tran q_idle_vrefp integ i(vrp) from=$&tidle_from to=$&tidle_to
meas tran q_idle_vrefn integ i(vrn) from=$&tidle_from to=$&tidle_to
meas tran q_idle_vcm integ i(vcms) from=$&tidle_from to=$&tidle_to
meas tran q_idle_vinp integ i(vinp_src) from=$&tidle_from to=$&tidle_to
meas tran q_idle_vinn integ i(vinn_src) from=$&tidle_from to=$&tidle_to
meas tran idle_vdd_v avg v(vdd_src) from=$&tidle_from to=$&tidle_to
meas tran idle_vrefp_v avg v(vrefp_src) from=$&tidle_from to=$&tidle_to
meas tran idle_vrefn_v avg v(vrefn_src) from=$&tidle_from to=$&tidle_to
meas tran idle_vcm_v avg v(vcm_src) from=$&tidle_from to=$&tidle_to
meas tran idle_vinp_v avg v(vinp_s) from=$&tidle_from to=$&tidle_to
meas tran idle_vinn_v avg v(vinn_s) from=$&tidle_from to=$&tidle_to
echo "clock_period_s = $&tclk"
echo "idle_from_s = $&tidle_from"
echo "idle_to_s = $&tidle_to"

* the last conversion must end before the idle window, with no sample or strobe inside it
meas tran last_valid_s when v(valid)=0.5 rise=last
meas tran idle_sample_max_v max v(sample) from=$&tidle_from to=$&tidle_to
meas tran idle_latch_max_v max v(latch) from=$&tidle_from to=$&tidle_to
.endc
.end
