delay line bench
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
.csparam supply = {vdd}

* CLOCK PADS
Vp srcp 0 pulse(0 {vddq} 0.1n 80p 80p 420p 1n)
Vn srcn 0 pulse({vddq} 0 0.1n 80p 80p 420p 1n)
Rp srcp inp 50
Rn srcn inn 50
Xrx inp inn ck vdd 0 clock_receiver

* CODE
* The code counts up one step every 6 ns from 0 at t = 0. Each bit comes from a kit inverter.
Vc0 cb0 0 pulse({vdd} 0 6n 50p 50p 5.95n 12n)
XMNC0 c0 cb0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC0 c0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vc1 cb1 0 pulse({vdd} 0 12n 50p 50p 11.95n 24n)
XMNC1 c1 cb1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC1 c1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vc2 cb2 0 pulse({vdd} 0 24n 50p 50p 23.95n 48n)
XMNC2 c2 cb2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC2 c2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vc3 cb3 0 pulse({vdd} 0 48n 50p 50p 47.95n 96n)
XMNC3 c3 cb3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC3 c3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vc4 cb4 0 pulse({vdd} 0 96n 50p 50p 95.95n 192n)
XMNC4 c4 cb4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC4 c4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vc5 cb5 0 pulse({vdd} 0 192n 50p 50p 191.95n 384n)
XMNC5 c5 cb5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC5 c5 cb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vc6 cb6 0 pulse({vdd} 0 384n 50p 50p 383.95n 768n)
XMNC6 c6 cb6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC6 c6 cb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XDUT ck c0 c1 c2 c3 c4 c5 c6 out vdd 0 delay_line

* LOAD
Vrst rst 0 0
Xdiv out rst ph0 ph90 ph180 ph270 vdd 0 iq_divider

.tran 10p 768n

.control
set nomoremode
run
write nodes.raw
rusage time
let half = 0.5*supply

* DELAY PER CODE
* Edge j of ck (about j - 0.7 ns) is taken 1.3 ns into each code window and followed to edge j
* of out, so the count of whole periods needs no guess.
let codes = 128
let delay = vector(codes)
let duty = vector(codes)
let margin = vector(codes)
let k = 0
while k < codes
  let j = k*6 + 2
  meas tran tin when v(ck)=$&half rise=$&j
  meas tran tout when v(out)=$&half rise=$&j
  meas tran tfall when v(out)=$&half fall=$&j
  let delay[k] = (tout - tin)*1e12
  let duty[k] = (tfall - tout)*1e11
  let margin[k] = ((k + 1)*6*1e-9 - tfall)*1e12
  let value = delay[k]
  echo "delay_{$&k}_ps = $&value"
  let k = k + 1
end

* SUMMARY
let step = delay[1,codes-1] - delay[0,codes-2]
let range_ps = delay[codes-1] - delay[0]
let max_step_ps = vecmax(step)
let min_step_ps = vecmin(step)
let monotonic = min_step_ps gt 0
let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)
let window_margin_ps = vecmin(margin)
let delay_0_ns = delay[0]/1000
echo "range_ps = $&range_ps"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "monotonic = $&monotonic"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "window_margin_ps = $&window_margin_ps"
.endc
.end
