badger-trim gate charge: comparator input charge against the differential input, with hold and iso
* Each input is sampled, handed to the comparator through iso after hold opens, and balanced by a
* DAC code near its own. The same input is then run with the comparator left on hold. Any charge
* that the comparator's input pair returns to the top plates shows as the difference of the two
* residues after an endpoint fit over the sweep. Gain 1.04 only picks a code near balance.
.include spice/sar_adc.spice
.include benches/adc_fixture.inc
.include benches/gate_charge_controls.inc
.param tclk = 625n
.param trst = 0
.param tripple = 1
.param ripple = 0
.param vd = 0 joined = 1
.param d0 = 0 d1 = 0 d2 = 0 d3 = 0 d4 = 0 d5 = 0 d6 = 0 d7 = 0 d8 = 0 d9 = 1
vinp_src vinp_s 0 {vcm+vd/2}
vinn_src vinn_s 0 {vcm-vd/2}
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

.control
set num_threads=1
save v(xadc.top_p) v(xadc.top_n)
let n = 0
let residue_joined = vector(17)
let residue_held = vector(17)
let inputs = vector(17)
while n < 17
  let vin = -0.8 + 0.1*n
  let inputs[n] = vin
  let code = floor(512 - vin*640/1.04 + 0.5)
  if code > 1023
    let code = 1023
  end
  if code < 0
    let code = 0
  end
  let k = 0
  let rest = code
  while k < 10
    let bit = rest - 2*floor(rest/2)
    alterparam d$&k = $&bit
    let rest = floor(rest/2)
    let k = k + 1
  end
  alterparam vd = $&vin
  let mode = 0
  while mode < 2
    alterparam joined = $&mode
    reset
    tran 2n 3.4u
    let vtop = v(xadc.top_p) - v(xadc.top_n)
    meas tran r find vtop at=2.95u
    meas tran s find vtop at=3.35u
    let lsb = abs(s - r)/32
    if mode = 1
      let residue_joined[n] = r/lsb
    else
      let residue_held[n] = r/lsb
    end
    let mode = mode + 1
  end
  let n = n + 1
end

let k = 0
while k < 17
  let x = inputs[k]
  let a = residue_joined[k]
  let b = residue_held[k]
  echo "vin_$&k = $&x"
  echo "residue_joined_$&k = $&a"
  echo "residue_held_$&k = $&b"
  let k = k + 1
end
.endc
.end
