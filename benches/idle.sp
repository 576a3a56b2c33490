badger-trim idle: two inputs converted back-to-back, 100 us idle with start low, the same two again
.include spice/sar_adc.spice
.include benches/sequencer_io.inc
.include benches/adc_fixture.inc

* timing. Start falls inside the third conversion after the trim and rises 160.5 clocks after
* that conversion ends. The sequencer sees it at the next rising edge and starts a conversion
* one clock later (latency), so the ADC idles for 162 clocks.
.param tclk = 625n
.param trst = {2.5*tclk}
.param tc0 = {18*tclk}
.param tconv = {16*tclk}
.param tswitch = {tc0 - tclk + 100n}
.param latency = 1
.param tstart_low = {tc0 + 2*tconv + 8.5*tclk}
.param tstart_high = {tc0 + 3*tconv + 160.5*tclk}
.param tresume = {tstart_high + (0.5 + latency)*tclk}
.param tswitch_after = {tresume + 15*tclk + 100n}
.param tstop = {tresume + 2*tconv + 2*tclk}
.param tripple = 1
.param ripple = 0
.csparam tclk = {tclk}
.csparam tstop = {tstop}
.csparam tstart_low = {tstart_low}
.csparam tstart_high = {tstart_high}
.csparam tswitch_after = {tswitch_after}

* the adc bench's inputs d2 (A) and d5 (B), differential volts. Conversion 0 is a dummy at B,
* so that A follows a conversion of B both before and after the idle.
.param da = -0.3 db = 0.3
.param tedge = 20n
.csparam da = {da}
.csparam db = {db}

vinp_src vinp_s 0 pwl(
+ 0 {vcm+db/2}
+ {tswitch+1*tconv} {vcm+db/2} {tswitch+1*tconv+tedge} {vcm+da/2}
+ {tswitch+2*tconv} {vcm+da/2} {tswitch+2*tconv+tedge} {vcm+db/2}
+ {tswitch+3*tconv} {vcm+db/2} {tswitch+3*tconv+tedge} {vcm+da/2}
+ {tswitch_after} {vcm+da/2} {tswitch_after+tedge} {vcm+db/2} )
vinn_src vinn_s 0 pwl(
+ 0 {vcm-db/2}
+ {tswitch+1*tconv} {vcm-db/2} {tswitch+1*tconv+tedge} {vcm-da/2}
+ {tswitch+2*tconv} {vcm-da/2} {tswitch+2*tconv+tedge} {vcm-db/2}
+ {tswitch+3*tconv} {vcm-db/2} {tswitch+3*tconv+tedge} {vcm-da/2}
+ {tswitch_after} {vcm-da/2} {tswitch_after+tedge} {vcm-db/2} )
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

vstart start_src 0 pwl(0 {vdd} {tstart_low} {vdd} {tstart_low+2n} 0 {tstart_high} 0 {tstart_high+2n} {vdd})
rstart start_src start 50
cstart start 0 20f

.control
set num_threads=1
save v(valid) v(cal_done) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
* A 100 ns step limit lets the idle pass in long steps; the codes at tt were those of a 10 ns limit.
tran 10n $&tstop 0 100n

* readout bits are 0 or 1 V
let code = v(data0) + 2*v(data1) + 4*v(data2) + 8*v(data3) + 16*v(data4) + 32*v(data5) + 64*v(data6) + 128*v(data7) + 256*v(data8) + 512*v(data9)
let trimcode = v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4)
echo "clock_period_s = $&tclk"
echo "start_low_s = $&tstart_low"
echo "start_high_s = $&tstart_high"
echo "switch_after_s = $&tswitch_after"
echo "vin_a = $&da"
echo "vin_b = $&db"

* valid rises: 1 the dummy, 2 and 3 A and B back-to-back, 4 and 5 A and B after the idle
meas tran valid_1_s when v(valid)=0.5 rise=1
meas tran valid_2_s when v(valid)=0.5 rise=2
meas tran valid_3_s when v(valid)=0.5 rise=3
meas tran valid_4_s when v(valid)=0.5 rise=4
meas tran valid_5_s when v(valid)=0.5 rise=5
let tread = valid_2_s + 50e-9
meas tran code_back_to_back_a find code at=$&tread
let tread = valid_3_s + 50e-9
meas tran code_back_to_back_b find code at=$&tread
meas tran trim_before find trimcode at=$&tread
let tread = valid_4_s + 50e-9
meas tran code_after_idle_a find code at=$&tread
let tread = valid_5_s + 50e-9
meas tran code_after_idle_b find code at=$&tread
meas tran trim_after find trimcode at=$&tread

* cal_done must stay high from the first conversion to the end
let tfirst = valid_1_s
let tend = tstop - 20e-9
meas tran cal_done_min_v min v(cal_done) from=$&tfirst to=$&tend
.endc
.end
