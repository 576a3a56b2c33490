comparator kickback: inputs and integrator drains around the decision and the reset
* The inputs alternate by +/-0.5 mV every clock through 10 kOhm onto 1.5 pF, the top plate seen
* through iso, and from 2.3 us by +/-0.2 V, which steers the whole tail to one side. We read how far
* the drains dp and dn swing past the rails, the common-mode step that the pair's turn-on draws
* from the inputs during a decision, and what the kick leaves on the inputs at the next decision.
.option trtol=1

vinp sp 0 pwl(0 {vcm+0.5m} 1000n {vcm+0.5m} 1001n {vcm-0.5m} 1625n {vcm-0.5m} 1626n {vcm+0.5m}
+ 2300n {vcm+0.5m} 2301n {vcm+0.1} 2925n {vcm+0.1} 2926n {vcm-0.1})
vinn sn 0 pwl(0 {vcm-0.5m} 1000n {vcm-0.5m} 1001n {vcm+0.5m} 1625n {vcm+0.5m} 1626n {vcm-0.5m}
+ 2300n {vcm-0.5m} 2301n {vcm-0.1} 2925n {vcm-0.1} 2926n {vcm+0.1})
rinp sp inp 10k
rinn sn inn 10k
xcinp inp 0 cap_cmim w=32u l=32u
xcinn inn 0 cap_cmim w=32u l=32u

vclk clk 0 pulse(0 {vdd} 100n 2n 2n 310.5n 625n)
rclk clk clkb 1k
xbuf latch clkb vdl 0 sg13g2_buf_1
vsup vdd 0 {vdd}
vlogic vdl 0 {vdd}
x1 inp inn latch comp vdd 0 comparator
xload compl comp vdl 0 sg13g2_inv_1

.control
set num_threads=1
save v(x1.dp) v(x1.dn) v(inp) v(inn) v(comp) v(latch)
tran 0.2n 3600n
let vin = v(inp) - v(inn)
let vin_cm = (v(inp) + v(inn))/2
meas tran dp_low min v(x1.dp) from=700n to=2300n
meas tran dp_low_large min v(x1.dp) from=2300n to=3600n
meas tran dn_low min v(x1.dn) from=700n to=2300n
meas tran dn_low_large min v(x1.dn) from=2300n to=3600n
meas tran dp_high max v(x1.dp) from=700n to=2300n
meas tran dp_high_large max v(x1.dp) from=2300n to=3600n
meas tran dn_high max v(x1.dn) from=700n to=2300n
meas tran dn_high_large max v(x1.dn) from=2300n to=3600n
* common mode of the inputs before the decision at 1.35 us and its largest move during it
meas tran cm_before find vin_cm at=1.33u
meas tran cm_low min vin_cm from=1.35u to=1.66u
meas tran cm_high max vin_cm from=1.35u to=1.66u
let cm_drop = 1000*(cm_before - cm_low)
let cm_rise = 1000*(cm_high - cm_before)
echo "cm_kick_down_mv = $&cm_drop"
echo "cm_kick_up_mv = $&cm_rise"
* the input just before the decisions at 1.35 us and 1.975 us, against the driven +/-1 mV
meas tran vin_first find vin at=1.33u
meas tran vin_second find vin at=1.955u
let kick_first = 1000*(vin_first + 1e-3)
let kick_second = 1000*(vin_second - 1e-3)
echo "kick_first_mv = $&kick_first"
echo "kick_second_mv = $&kick_second"
* Those two decisions must follow their inputs (0 then vdd), whatever came before them.
meas tran comp_first find v(comp) at=1.6u
meas tran comp_second find v(comp) at=2.2u
.endc
.end
