retimer testbench

Vdd vdd 0 {vdd}
Vss vss 0 0

* The data sources are shifted by tck, the ck250 edge found in a first short run.
.param tck=6.3n

* PHASES
* Each source is inverted by its own kit inverter, so it runs high while the phase is low.
* The sources ramp in 100 ps into inverters of 4 and 8 um, the lane bench's size. The weaker
* drivers of 1 and 2 um let the channel charge of the mux stacks lift a phase 140 mV past VDD.
Vsrc_ph0 src_ph0 0 PULSE({vdd} 0 -0.05n 0.1n 0.1n 0.9n 2n)
Vsrc_ph90 src_ph90 0 PULSE({vdd} 0 0.45n 0.1n 0.1n 0.9n 2n)
Vsrc_ph180 src_ph180 0 PULSE({vdd} 0 0.95n 0.1n 0.1n 0.9n 2n)
Vsrc_ph270 src_ph270 0 PULSE({vdd} 0 1.45n 0.1n 0.1n 0.9n 2n)
XDRVN_ph0 ph0 src_ph0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDRVP_ph0 ph0 src_ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDRVN_ph90 ph90 src_ph90 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDRVP_ph90 ph90 src_ph90 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDRVN_ph180 ph180 src_ph180 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDRVP_ph180 ph180 src_ph180 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDRVN_ph270 ph270 src_ph270 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDRVP_ph270 ph270 src_ph270 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* phase wires across the retimer and the three muxes, about 60 um
Cw_ph0 ph0 vss 8f
Cw_ph90 ph90 vss 8f
Cw_ph180 ph180 vss 8f
Cw_ph270 ph270 vss 8f

* RESET
* Released on the ph180 rising edge at 5 ns.
Vsrc_rst src_rst 0 PWL(0 0 4.95n 0 5.05n {vdd})
XDRVN_rst rst src_rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_rst rst src_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* TX_D16
* d0..d7 change 0.3 ns after each ck250 rising edge, the earliest the RTL allows (hold),
* and d8..d15 change 1.5 ns after it, the latest (setup).
Vsrc_d0 src_d0 0 PWL(0 0 0.25n 0 0.35n {vdd} 4.25n {vdd} 4.35n 0 12.25n 0 12.35n {vdd} 16.25n {vdd} 16.35n 0) td={tck}
Vsrc_d1 src_d1 0 PWL(0 0 0.25n 0 0.35n {vdd} 4.25n {vdd} 4.35n 0 8.25n 0 8.35n {vdd}) td={tck}
Vsrc_d2 src_d2 0 PWL(0 {vdd} 0.25n {vdd} 0.35n 0 4.25n 0 4.35n {vdd} 8.25n {vdd} 8.35n 0) td={tck}
Vsrc_d3 src_d3 0 PWL(0 0 0.25n 0 0.35n {vdd} 12.25n {vdd} 12.35n 0 16.25n 0 16.35n {vdd}) td={tck}
Vsrc_d4 src_d4 0 PWL(0 0 4.25n 0 4.35n {vdd} 8.25n {vdd} 8.35n 0 12.25n 0 12.35n {vdd} 16.25n {vdd} 16.35n 0) td={tck}
Vsrc_d5 src_d5 0 PWL(0 {vdd} 0.25n {vdd} 0.35n 0 4.25n 0 4.35n {vdd} 12.25n {vdd} 12.35n 0 16.25n 0 16.35n {vdd}) td={tck}
Vsrc_d6 src_d6 0 PWL(0 0 8.25n 0 8.35n {vdd} 16.25n {vdd} 16.35n 0) td={tck}
Vsrc_d7 src_d7 0 PWL(0 0 0.25n 0 0.35n {vdd} 4.25n {vdd} 4.35n 0 8.25n 0 8.35n {vdd} 16.25n {vdd} 16.35n 0) td={tck}
Vsrc_d8 src_d8 0 PWL(0 {vdd} 1.45n {vdd} 1.55n 0 5.45n 0 5.55n {vdd} 9.45n {vdd} 9.55n 0 17.45n 0 17.55n {vdd}) td={tck}
Vsrc_d9 src_d9 0 PWL(0 {vdd} 1.45n {vdd} 1.55n 0 17.45n 0 17.55n {vdd}) td={tck}
Vsrc_d10 src_d10 0 PWL(0 {vdd} 1.45n {vdd} 1.55n 0 5.45n 0 5.55n {vdd}) td={tck}
Vsrc_d11 src_d11 0 PWL(0 0 1.45n 0 1.55n {vdd} 13.45n {vdd} 13.55n 0) td={tck}
Vsrc_d12 src_d12 0 PWL(0 {vdd} 1.45n {vdd} 1.55n 0 5.45n 0 5.55n {vdd} 17.45n {vdd} 17.55n 0) td={tck}
Vsrc_d13 src_d13 0 PWL(0 {vdd} 1.45n {vdd} 1.55n 0 17.45n 0 17.55n {vdd}) td={tck}
Vsrc_d14 src_d14 0 PWL(0 0 1.45n 0 1.55n {vdd} 5.45n {vdd} 5.55n 0 13.45n 0 13.55n {vdd} 17.45n {vdd} 17.55n 0) td={tck}
Vsrc_d15 src_d15 0 PWL(0 {vdd} 1.45n {vdd} 1.55n 0 5.45n 0 5.55n {vdd} 9.45n {vdd} 9.55n 0 17.45n 0 17.55n {vdd}) td={tck}
XDRVN_d0 d0 src_d0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d0 d0 src_d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_d1 d1 src_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d1 d1 src_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_d2 d2 src_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d2 d2 src_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_d3 d3 src_d3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d3 d3 src_d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_d4 d4 src_d4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d4 d4 src_d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_d5 d5 src_d5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d5 d5 src_d5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_d6 d6 src_d6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d6 d6 src_d6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_d7 d7 src_d7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d7 d7 src_d7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_d8 d8 src_d8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d8 d8 src_d8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_d9 d9 src_d9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d9 d9 src_d9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_d10 d10 src_d10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d10 d10 src_d10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_d11 d11 src_d11 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d11 d11 src_d11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_d12 d12 src_d12 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d12 d12 src_d12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_d13 d13 src_d13 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d13 d13 src_d13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_d14 d14 src_d14 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d14 d14 src_d14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_d15 d15 src_d15 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d15 d15 src_d15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* CELLS AND LOADS
Xdut d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ph0 ph90 ph270 rst ck250
+ q0 q1 q2 q3 q4 q5 q6 q7 vdd vss retimer
Xencoder q0 q1 q2 q3 q4 q5 q6 q7 h0 m0 l0 h1 m1 l1 h2 m2 l2 h3 m3 l3 vdd vss encoder
Xmux_h h0 h1 h2 h3 ph0 ph90 ph180 ph270 y_h vdd vss mux4
XLOADN_h load_h y_h vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADP_h load_h y_h vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cload_h load_h vss 25f  $ the predriver's two branch buffers
Xmux_m m0 m1 m2 m3 ph0 ph90 ph180 ph270 y_m vdd vss mux4
XLOADN_m load_m y_m vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADP_m load_m y_m vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cload_m load_m vss 25f
Xmux_l l0 l1 l2 l3 ph0 ph90 ph180 ph270 y_l vdd vss mux4
XLOADN_l load_l y_l vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADP_l load_l y_l vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cload_l load_l vss 25f
* RTL clock input, about 10 fF
XCKLOADN ck250_load ck250 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCKLOADP ck250_load ck250 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cck250_load ck250_load vss 20f  $ the RTL clock tree behind it

.tran 5p 33.0n

.control
* FIND THE CK250 EDGE, THEN LAUNCH THE WORDS FROM IT
tran 5p 7.5n
let half = v(vdd)[0] / 2
meas tran ck_edge when v(ck250)=$&half rise=1 td=5.0n
alterparam tck = $&ck_edge
reset
tran 5p 33.0n
write nodes.raw
rusage trantime
linearize
let half = v(vdd)[0] / 2
meas tran ck250_edge when v(ck250)=$&half rise=1 td=5.0n
meas tran capture_edge when v(xdut.cap_ckp)=$&half rise=1 td=5.0n
meas tran ph0_edge when v(ph0)=$&half rise=1 td=7.8n
meas tran ph0_launch when v(ph0)=$&half rise=1 td=5.0n
let n = length(time)
let dt = time[1] - time[0]
let t = time[0,n-2]

* Edge times come from linear interpolation between the grid points around each crossing.
* CAPTURE MARGINS
* Data edges are folded onto the 4 ns ck250 cycle that starts at the capture clock edge.
let hold = 1
let setup = 1
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let v0 = v(d$b)[0,n-2]
  let v1 = v(d$b)[1,n-1]
  let edge = (v0 gt half) ne (v1 gt half)
  let tc = t + dt * (half - v0) / (v1 - v0 + 1 - edge)
  let none = (1 - edge + (t lt capture_edge)) gt 0
  let fold = (tc - capture_edge) - 4e-9 * floor((tc - capture_edge) / 4e-9)
  if $b lt 8
    let m = vecmin(fold + none)
    if m lt hold
      let hold = m
    end
  else
    let m = vecmin(4e-9 - fold + none)
    if m lt setup
      let setup = m
    end
  end
end

* WINDOWS
* Every h, m and l edge is folded onto the 2 ns cycle that starts at ph0. Its lead to the next
* opening of its window and its lag behind the last closing are kept. Inside the window or
* closer than 60 ps to either end is a violation.
let guard = 60e-12
let before = vector(2) + 1
let after = vector(2) + 1
let violations = 0
let edges = 0
foreach k 0 1 2 3
  let g = floor($k / 2)
  let opening = $k * 0.5e-9
  foreach s h m l
    let v0 = v($s$k)[0,n-2]
    let v1 = v($s$k)[1,n-1]
    let edge = (v0 gt half) ne (v1 gt half)
    let tc = t + dt * (half - v0) / (v1 - v0 + 1 - edge)
    let none = (1 - edge + (t lt 7.0e-9) + (t gt 32.0e-9)) gt 0
    let fold = (tc - ph0_edge) - 2e-9 * floor((tc - ph0_edge) / 2e-9)
    let lead = (opening - fold) - 2e-9 * floor((opening - fold) / 2e-9)
    let lag = (fold - opening - 0.5e-9) - 2e-9 * floor((fold - opening - 0.5e-9) / 2e-9)
    let inside = ((fold - opening) - 2e-9 * floor((fold - opening) / 2e-9)) lt 0.5e-9
    let bad = (1 - none) * ((inside + (lead lt guard) + (lag lt guard)) gt 0)
    let violations = violations + mean(bad) * length(bad)
    let edges = edges + mean(1 - none) * length(none)
    let m = vecmin(lead + none)
    if m lt before[g]
      let before[g] = m
    end
    let m = vecmin(lag + none)
    if m lt after[g]
      let after[g] = m
    end
  end
end

* SYMBOLS
* The three mux4 outputs are read 450 ps into each window and summed into a level.
compose want values 3 2 1 3 0 2 0 1 0 1 3 1 3 1 3 2 3 0 0 3 2 0 2 1 1 1 1 0 3 0 2 3 0 3 2 0 3 2 2 2 1 1 1 3 0 2 1 1
let symbol_errors = 0
let i = 0
while i < 48
  let j = floor((ph0_edge + i * 0.5e-9 + 0.45e-9) / dt + 0.5)
  let level = (v(y_h)[j] gt half) + (v(y_m)[j] gt half) + (v(y_l)[j] gt half)
  if level ne want[i]
    let symbol_errors = symbol_errors + 1
  end
  let i = i + 1
end

echo FIGURES
let ck250_delay_ps = (ck250_edge - ph0_launch) * 1e12
echo ck250_delay_ps = $&ck250_delay_ps
let capture_setup_ps = setup * 1e12
echo capture_setup_ps = $&capture_setup_ps
let capture_hold_ps = hold * 1e12
echo capture_hold_ps = $&capture_hold_ps
let sym01_before_ps = before[0] * 1e12
echo sym01_before_ps = $&sym01_before_ps
let sym01_after_ps = after[0] * 1e12
echo sym01_after_ps = $&sym01_after_ps
let sym23_before_ps = before[1] * 1e12
echo sym23_before_ps = $&sym23_before_ps
let sym23_after_ps = after[1] * 1e12
echo sym23_after_ps = $&sym23_after_ps
let window_violations = violations
echo window_violations = $&window_violations
let window_edges = edges
echo window_edges = $&window_edges
let windows_ok = (violations eq 0) * (edges gt 50)
echo windows_ok = $&windows_ok
let symbol_errors = symbol_errors
echo symbol_errors = $&symbol_errors
let symbols_checked = 48
echo symbols_checked = $&symbols_checked
.endc

.end
