main_dac alone: untrimmed bridge error of the array
* E = W(b4..b0 + Ct) - W(b5) in LSB, with b5 as 32 LSB, read differentially on the top plates.
* No cal array hangs on the LSB nodes here, so this is E of the main array alone.

.option method=gear reltol=1e-5 vntol=1e-8

* references and common mode
vrp vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 10
vrn vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 10
vcm vcm_s 0 {vcm}
rcm vcm_s vcm 100

* Top plates and LSB nodes float as with their switches open. The 1 TOhm leaks set their DC
* level and move them by under 1 uV in the run.
rlt_p top_p vcm 1e12
rlt_n top_n vcm 1e12
rlc_p cmp_p vcm 1e12
rlc_n cmp_n vcm 1e12
rll_p lsb_p vrefn 1e12
rll_n lsb_n vrefp 1e12

* iso closed: the three b9 units behind it join the top plate through its on resistance
riso_p top_p cmp_p 2k
riso_n top_n cmp_n 2k

* Bottom-plate drive through 2 kOhm, the order of a driver's on resistance, with 1 ns edges.
* P plates start at vrefn and N plates at vrefp. b5 steps at 100 ns, and at 400 ns b5 returns
* while the whole LSB side steps, so the second step is W(LSB side) - W(b5).
vb5_p s5_p 0 pwl(0 {vrefn} 100n {vrefn} 101n {vrefp} 400n {vrefp} 401n {vrefn})
vb5_n s5_n 0 pwl(0 {vrefp} 100n {vrefp} 101n {vrefn} 400n {vrefn} 401n {vrefp})
vl_p sl_p 0 pwl(0 {vrefn} 400n {vrefn} 401n {vrefp})
vl_n sl_n 0 pwl(0 {vrefp} 400n {vrefp} 401n {vrefn})
rb9_p vrefn bp9 2k
rb8_p vrefn bp8 2k
rb7_p vrefn bp7 2k
rb6_p vrefn bp6 2k
rb5_p s5_p bp5 2k
rb4_p sl_p bp4 2k
rb3_p sl_p bp3 2k
rb2_p sl_p bp2 2k
rb1_p sl_p bp1 2k
rb0_p sl_p bp0 2k
rbt_p sl_p term_p 2k
rb9_n vrefp bn9 2k
rb8_n vrefp bn8 2k
rb7_n vrefp bn7 2k
rb6_n vrefp bn6 2k
rb5_n s5_n bn5 2k
rb4_n sl_n bn4 2k
rb3_n sl_n bn3 2k
rb2_n sl_n bn2 2k
rb1_n sl_n bn1 2k
rb0_n sl_n bn0 2k
rbt_n sl_n term_n 2k

xdac top_p top_n cmp_p cmp_n lsb_p lsb_n bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 term_p term_n 0 main_dac

.control
set num_threads=1
save v(top_p) v(top_n)
tran 1n 700n
let dv = v(top_p) - v(top_n)
meas tran d1 find dv at=95n
meas tran d2 find dv at=390n
meas tran d3 find dv at=395n
meas tran d4 find dv at=690n
let b5_volts = d2 - d1
let b5_mv = 1000 * b5_volts
let bridge_error_lsb = 32 * (d4 - d3) / b5_volts
echo "b5_mv = $&b5_mv"
echo "bridge_error_lsb = $&bridge_error_lsb"
.endc
.end
