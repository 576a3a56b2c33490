badger-trim gate charge: comparator input charge against the differential input, with hold and iso
* Each input is sampled, handed to the comparator through iso after hold opens, and balanced by a
* DAC code near its own (621 codes a volt, the adc bench's gain at tt). Charge that the comparator's
* input pair returns to the top plates shows as what is left of the residue after a plane fit in
* the input and the code, which removes gain, offset and the DAC's own scale.
.include spice/sar_adc.spice
.include benches/adc_fixture.inc
.include benches/gate_charge_controls.inc
.param tclk = 625n
.param trst = 0
.param tripple = 1
.param ripple = 0
.param vd = 0
.param d0 = 0 d1 = 0 d2 = 0 d3 = 0 d4 = 0 d5 = 0 d6 = 0 d7 = 0 d8 = 0 d9 = 1
vinp_src vinp_s 0 {vcm+vd/2}
vinn_src vinn_s 0 {vcm-vd/2}
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

.control
set num_threads=1
save v(xadc.top_p) v(xadc.top_n)
let n = 0
let residues = vector(17)
let codes = vector(17)
let inputs = vector(17)
while n < 17
  let vin = -0.8 + 0.1*n
  let inputs[n] = vin
  let code = floor(512 - vin*621 + 0.5)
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
  reset
  tran 2n 3.4u
  let vtop = v(xadc.top_p) - v(xadc.top_n)
  meas tran r find vtop at=2.95u
  meas tran s find vtop at=3.35u
  let lsb = abs(s - r)/32
  let residues[n] = r/lsb
  let codes[n] = code
  let n = n + 1
end

let k = 0
while k < 17
  let x = inputs[k]
  let a = residues[k]
  let b = codes[k]
  echo "vin_$&k = $&x"
  echo "residue_$&k = $&a"
  echo "code_$&k = $&b"
  let k = k + 1
end
.endc
.end
