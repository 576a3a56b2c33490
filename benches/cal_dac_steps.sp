cal_dac alone: search steps of the 5-bit trim array
* Each bit steps in turn, P up and N down, and its weight is read differentially on the LSB
* nodes. A code step of the search is s_j = W_j - (W_0 + ... + W_j-1), and step_error is the
* largest |s_j / s_mean - 1| over the five carries, with s_mean = (W_0 + ... + W_4) / 31.

.option method=gear reltol=1e-5 vntol=1e-8

* references
vrp vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 10
vrn vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 10

* LSB nodes float; the 1 TOhm leaks only set their DC level
rll_p lsb_p vrefn 1e12
rll_n lsb_n vrefp 1e12

* drive through 2 kOhm, the order of a tristate's on resistance, 1 ns edges
vc0_p s0_p 0 pwl(0 {vrefn} 100n {vrefn} 101n {vrefp})
vc1_p s1_p 0 pwl(0 {vrefn} 400n {vrefn} 401n {vrefp})
vc2_p s2_p 0 pwl(0 {vrefn} 700n {vrefn} 701n {vrefp})
vc3_p s3_p 0 pwl(0 {vrefn} 1000n {vrefn} 1001n {vrefp})
vc4_p s4_p 0 pwl(0 {vrefn} 1300n {vrefn} 1301n {vrefp})
vc0_n s0_n 0 pwl(0 {vrefp} 100n {vrefp} 101n {vrefn})
vc1_n s1_n 0 pwl(0 {vrefp} 400n {vrefp} 401n {vrefn})
vc2_n s2_n 0 pwl(0 {vrefp} 700n {vrefp} 701n {vrefn})
vc3_n s3_n 0 pwl(0 {vrefp} 1000n {vrefp} 1001n {vrefn})
vc4_n s4_n 0 pwl(0 {vrefp} 1300n {vrefp} 1301n {vrefn})
rc0_p s0_p calp0 2k
rc1_p s1_p calp1 2k
rc2_p s2_p calp2 2k
rc3_p s3_p calp3 2k
rc4_p s4_p calp4 2k
rc0_n s0_n caln0 2k
rc1_n s1_n caln1 2k
rc2_n s2_n caln2 2k
rc3_n s3_n caln3 2k
rc4_n s4_n caln4 2k

xcal lsb_p lsb_n calp4 calp3 calp2 calp1 calp0 caln4 caln3 caln2 caln1 caln0 0 cal_dac

.control
set num_threads=1
save v(lsb_p) v(lsb_n)
tran 1n 1600n
let dv = v(lsb_p) - v(lsb_n)
meas tran a0 find dv at=95n
meas tran a1 find dv at=395n
meas tran a2 find dv at=695n
meas tran a3 find dv at=995n
meas tran a4 find dv at=1295n
meas tran a5 find dv at=1595n
let w0 = a1 - a0
let w1 = a2 - a1
let w2 = a3 - a2
let w3 = a4 - a3
let w4 = a5 - a4
let mean = (w0 + w1 + w2 + w3 + w4) / 31
let e0 = abs(w0 / mean - 1)
let e1 = abs((w1 - w0) / mean - 1)
let e2 = abs((w2 - w1 - w0) / mean - 1)
let e3 = abs((w3 - w2 - w1 - w0) / mean - 1)
let e4 = abs((w4 - w3 - w2 - w1 - w0) / mean - 1)
let step_error = e0
if e1 > step_error
  let step_error = e1
end
if e2 > step_error
  let step_error = e2
end
if e3 > step_error
  let step_error = e3
end
if e4 > step_error
  let step_error = e4
end
let unit_mv = 1000 * mean
let ratio4 = w4 / (16 * w0)
echo "unit_mv = $&unit_mv"
echo "ratio4 = $&ratio4"
echo "step_error = $&step_error"
.endc
.end
