comparator tail headroom in the ripple trough
* The supply sits 30 mV under the corner's vdd, the trough of the supply ripple (1.05 V at ss_cold).
* The bias resistor is put at its low extreme by overriding the kit's rhigh sheet resistance with
* its best-case value, 1020 ohm/sq, whatever the corner sets (1360 typical, 1700 worst case at
* ss_cold). The kit model keeps its temperature coefficient, so the low extreme is the best-case
* sheet at the corner's temperature. The override moves the load resistors too, which leaves the
* tail voltage unchanged because the pair's source follows the inputs.
.param rsh_rhigh=1020

* inputs at the common mode through the top-plate impedance
vinp sp 0 {vcm}
vinn sn 0 {vcm}
rinp sp inp 10k
rinn sn inn 10k
xcinp inp 0 cap_cmim w=32u l=32u
xcinn inn 0 cap_cmim w=32u l=32u

* latch held low, the StrongARM in reset
vlogic vdl 0 {vdd}
rclk 0 clkb 1k
xbuf latch clkb vdl 0 sg13g2_buf_1

vsup vdd 0 {vdd-0.03}
x1 inp inn latch comp vdd 0 comparator
xload compl comp vdl 0 sg13g2_inv_1

.control
set num_threads=1
save vdd x1.cs @n.x1.xmt1.nsg13_lv_pmos[ids] @n.x1.xmt2.nsg13_lv_pmos[ids]

* currents from a short transient, since a failed operating point would pass silently
tran 2n 1u
let vsd = v(vdd) - v(x1.cs)
let tail = 1e6*(@n.x1.xmt1.nsg13_lv_pmos[ids] + @n.x1.xmt2.nsg13_lv_pmos[ids])
meas tran tail_vsd_v avg vsd from=800n to=1u
meas tran tail_current_ua avg tail from=800n to=1u
.endc
.end
