comparator offset by trip-point bisection
.param vd=0

* At the default trtol the StrongARM can resolve the wrong way with 1 ns steps.
.option trtol=1

* inputs through the top-plate impedance
vinp sp 0 {vcm+vd/2}
vinn sn 0 {vcm-vd/2}
rinp sp inp 10k
rinn sn inn 10k
xcinp inp 0 cap_cmim w=32u l=32u
xcinn inn 0 cap_cmim w=32u l=32u

* latch clock through the sequencer's buffer
vclk clk 0 pulse(0 {vdd} 100n 2n 2n 310.5n 625n)
rclk clk clkb 1k
xbuf latch clkb vdl 0 sg13g2_buf_1

vsup vdd 0 {vdd}
vlogic vdl 0 {vdd}
x1 inp inn latch comp vdd 0 comparator

* sequencer input load
xload compl comp vdl 0 sg13g2_inv_1

.control
set num_threads=1
save v(comp)

* bisection over +/-10 mV to 5 uV, judged on the second decision of each run
let lo = -0.01
let hi = 0.01
let step = 0
while step < 12
  let mid = (lo + hi)/2
  alterparam vd = $&mid
  reset
  tran 1n 1000n
  let decision = v(comp)[length(v(comp))-1]
  if decision > 0.5
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end

let offset = 1000*(lo + hi)/2
echo offset_mv = $&offset
.endc
.end
