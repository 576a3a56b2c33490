comparator input pair headroom at the decision, in the ripple trough
* The supply sits 30 mV under the corner's vdd, the trough of the supply ripple (1.05 V at ss_cold).
* The tail is a switch, so the clocked preamplifier's headroom is the input pair's own: its
* source-drain voltage against its saturation voltage at the instant the latch takes over, when
* the drains have risen furthest. pair_headroom_v is the difference, and must stay positive so
* that the pair still integrates as a current source. The tail switch's drop is printed beside it.

* inputs at the common mode through the top-plate impedance, 0.5 mV apart
vinp sp 0 {vcm+0.25m}
vinn sn 0 {vcm-0.25m}
rinp sp inp 10k
rinn sn inn 10k
xcinp inp 0 cap_cmim w=32u l=32u
xcinn inn 0 cap_cmim w=32u l=32u

* latch clock through the sequencer's buffer
vlogic vdl 0 {vdd}
vclk clk 0 pulse(0 {vdd} 100n 2n 2n 310.5n 625n)
rclk clk clkb 1k
xbuf latch clkb vdl 0 sg13g2_buf_1

vsup vdd 0 {vdd-0.03}
x1 inp inn latch comp vdd 0 comparator
xload compl comp vdl 0 sg13g2_inv_1

.control
set num_threads=1
option trtol=1
save vdd latch x1.latchb x1.cs x1.dp x1.dn x1.xp x1.xn @n.x1.xmp.nsg13_lv_pmos[vds] @n.x1.xmp.nsg13_lv_pmos[vdss] @n.x1.xmn.nsg13_lv_pmos[vds] @n.x1.xmn.nsg13_lv_pmos[vdss] @n.x1.xmp.nsg13_lv_pmos[ids]

* the second decision, at 725 ns
tran 0.2n 1000n
let tail_on = v(x1.latchb)/v(vdd)
let xlow = ((v(x1.xp) + v(x1.xn))/2 - abs(v(x1.xp) - v(x1.xn))/2)/v(vdd)
meas tran start when tail_on=0.5 fall=1 td=700n
meas tran decide when xlow=0.9 fall=1 td=700n
let window = 1e9*(decide - start)
echo integration_time_ns = $&window
let tail_drop = v(vdd) - v(x1.cs)
let headroom_p = abs(@n.x1.xmp.nsg13_lv_pmos[vds]) - abs(@n.x1.xmp.nsg13_lv_pmos[vdss])
let headroom_n = abs(@n.x1.xmn.nsg13_lv_pmos[vds]) - abs(@n.x1.xmn.nsg13_lv_pmos[vdss])
let pair_current = 1e6*abs(@n.x1.xmp.nsg13_lv_pmos[ids])
meas tran tail_vsd_v find tail_drop at=$&decide
meas tran pair_current_ua find pair_current at=$&decide
meas tran headroom_p_v find headroom_p at=$&decide
meas tran headroom_n_v find headroom_n at=$&decide
let pair_headroom = (headroom_p_v + headroom_n_v)/2 - abs(headroom_p_v - headroom_n_v)/2
echo pair_headroom_v = $&pair_headroom
.endc
.end
