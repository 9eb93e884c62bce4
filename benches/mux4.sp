mux4 testbench

Vdd vdd 0 {vdd}
Vss vss 0 0

* PHASES
* Each source is inverted by its own kit inverter, so it runs high while the phase is low.
* Every source ramps in 100 ps. Faster ramps push the bench inverters' outputs past the rails.
Vsrc_ph0 src_ph0 0 PULSE({vdd} 0 -0.05n 0.1n 0.1n 0.9n 2n)
Vsrc_ph90 src_ph90 0 PULSE({vdd} 0 0.45n 0.1n 0.1n 0.9n 2n)
Vsrc_ph180 src_ph180 0 PULSE({vdd} 0 0.95n 0.1n 0.1n 0.9n 2n)
Vsrc_ph270 src_ph270 0 PULSE({vdd} 0 1.45n 0.1n 0.1n 0.9n 2n)
XDRVN_ph0 ph0 src_ph0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRVP_ph0 ph0 src_ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRVN_ph90 ph90 src_ph90 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRVP_ph90 ph90 src_ph90 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRVN_ph180 ph180 src_ph180 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRVP_ph180 ph180 src_ph180 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRVN_ph270 ph270 src_ph270 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRVP_ph270 ph270 src_ph270 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DATA
* d_k changes 750 ps before its window, well outside the window's guard band.
Vsrc_d0 src_d0 0 PWL(0 {vdd} 3.225n {vdd} 3.325n 0 7.225n 0 7.325n {vdd} 9.225n {vdd} 9.325n 0 15.225n 0 15.325n {vdd})
Vsrc_d1 src_d1 0 PWL(0 {vdd} 7.725n {vdd} 7.825n 0 15.725n 0 15.825n {vdd})
Vsrc_d2 src_d2 0 PWL(0 {vdd} 4.225n {vdd} 4.325n 0 8.225n 0 8.325n {vdd} 10.225n {vdd} 10.325n 0 14.225n 0 14.325n {vdd})
Vsrc_d3 src_d3 0 PWL(0 {vdd} 8.725n {vdd} 8.825n 0 16.725n 0 16.825n {vdd})
XDRVN_d0 d0 src_d0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d0 d0 src_d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_d1 d1 src_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d1 d1 src_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_d2 d2 src_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d2 d2 src_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_d3 d3 src_d3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_d3 d3 src_d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* CELL AND LOAD
Xdut d0 d1 d2 d3 ph0 ph90 ph180 ph270 y vdd vss mux4
* Predriver input stand-in, about 20 fF of gate
XLOADN load_out y vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADP load_out y vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cload_out load_out vss 25f  $ the predriver's two branch buffers behind its input stage

.tran 1p 19.0n

.control
run
write nodes.raw
let half = v(vdd)[0] / 2
let lo = v(vdd)[0] * 0.1
let hi = v(vdd)[0] * 0.9

* DELAY PER INPUT
meas tran rise_0 trig v(ph0) val=$&half rise=1 td=3.800n targ v(y) val=$&half rise=1 td=3.800n
meas tran fall_0 trig v(ph270) val=$&half fall=1 td=4.300n targ v(y) val=$&half fall=1 td=4.300n
meas tran trise_0 trig v(y) val=$&lo rise=1 td=3.800n targ v(y) val=$&hi rise=1 td=3.800n
meas tran tfall_0 trig v(y) val=$&hi fall=1 td=4.300n targ v(y) val=$&lo fall=1 td=4.300n
meas tran rise_1 trig v(ph90) val=$&half rise=1 td=8.300n targ v(y) val=$&half rise=1 td=8.300n
meas tran fall_1 trig v(ph0) val=$&half fall=1 td=8.800n targ v(y) val=$&half fall=1 td=8.800n
meas tran trise_1 trig v(y) val=$&lo rise=1 td=8.300n targ v(y) val=$&hi rise=1 td=8.300n
meas tran tfall_1 trig v(y) val=$&hi fall=1 td=8.800n targ v(y) val=$&lo fall=1 td=8.800n
meas tran rise_2 trig v(ph180) val=$&half rise=1 td=4.800n targ v(y) val=$&half rise=1 td=4.800n
meas tran fall_2 trig v(ph90) val=$&half fall=1 td=5.300n targ v(y) val=$&half fall=1 td=5.300n
meas tran trise_2 trig v(y) val=$&lo rise=1 td=4.800n targ v(y) val=$&hi rise=1 td=4.800n
meas tran tfall_2 trig v(y) val=$&hi fall=1 td=5.300n targ v(y) val=$&lo fall=1 td=5.300n
meas tran rise_3 trig v(ph270) val=$&half rise=1 td=9.300n targ v(y) val=$&half rise=1 td=9.300n
meas tran fall_3 trig v(ph180) val=$&half fall=1 td=15.800n targ v(y) val=$&half fall=1 td=15.800n
meas tran trise_3 trig v(y) val=$&lo rise=1 td=9.300n targ v(y) val=$&hi rise=1 td=9.300n
meas tran tfall_3 trig v(y) val=$&hi fall=1 td=15.800n targ v(y) val=$&lo fall=1 td=15.800n

* PATTERN
* Each symbol is sampled at its window centre plus the measured delay.
let errors = 0
let at = 4.250e-9 + rise_0
meas tran s4 find v(y) at=$&at
if s4 lt hi
  let errors = errors + 1
end
let at = 4.750e-9 + rise_0
meas tran s5 find v(y) at=$&at
if s5 gt lo
  let errors = errors + 1
end
let at = 5.250e-9 + rise_0
meas tran s6 find v(y) at=$&at
if s6 lt hi
  let errors = errors + 1
end
let at = 5.750e-9 + rise_0
meas tran s7 find v(y) at=$&at
if s7 gt lo
  let errors = errors + 1
end
let at = 6.250e-9 + rise_0
meas tran s8 find v(y) at=$&at
if s8 lt hi
  let errors = errors + 1
end
let at = 6.750e-9 + rise_0
meas tran s9 find v(y) at=$&at
if s9 gt lo
  let errors = errors + 1
end
let at = 7.250e-9 + rise_0
meas tran s10 find v(y) at=$&at
if s10 lt hi
  let errors = errors + 1
end
let at = 7.750e-9 + rise_0
meas tran s11 find v(y) at=$&at
if s11 gt lo
  let errors = errors + 1
end
let at = 8.250e-9 + rise_0
meas tran s12 find v(y) at=$&at
if s12 gt lo
  let errors = errors + 1
end
let at = 8.750e-9 + rise_0
meas tran s13 find v(y) at=$&at
if s13 lt hi
  let errors = errors + 1
end
let at = 9.250e-9 + rise_0
meas tran s14 find v(y) at=$&at
if s14 gt lo
  let errors = errors + 1
end
let at = 9.750e-9 + rise_0
meas tran s15 find v(y) at=$&at
if s15 lt hi
  let errors = errors + 1
end
let at = 10.250e-9 + rise_0
meas tran s16 find v(y) at=$&at
if s16 lt hi
  let errors = errors + 1
end
let at = 10.750e-9 + rise_0
meas tran s17 find v(y) at=$&at
if s17 lt hi
  let errors = errors + 1
end
let at = 11.250e-9 + rise_0
meas tran s18 find v(y) at=$&at
if s18 lt hi
  let errors = errors + 1
end
let at = 11.750e-9 + rise_0
meas tran s19 find v(y) at=$&at
if s19 lt hi
  let errors = errors + 1
end
let at = 12.250e-9 + rise_0
meas tran s20 find v(y) at=$&at
if s20 lt hi
  let errors = errors + 1
end
let at = 12.750e-9 + rise_0
meas tran s21 find v(y) at=$&at
if s21 lt hi
  let errors = errors + 1
end
let at = 13.250e-9 + rise_0
meas tran s22 find v(y) at=$&at
if s22 lt hi
  let errors = errors + 1
end
let at = 13.750e-9 + rise_0
meas tran s23 find v(y) at=$&at
if s23 lt hi
  let errors = errors + 1
end
let at = 14.250e-9 + rise_0
meas tran s24 find v(y) at=$&at
if s24 lt hi
  let errors = errors + 1
end
let at = 14.750e-9 + rise_0
meas tran s25 find v(y) at=$&at
if s25 lt hi
  let errors = errors + 1
end
let at = 15.250e-9 + rise_0
meas tran s26 find v(y) at=$&at
if s26 gt lo
  let errors = errors + 1
end
let at = 15.750e-9 + rise_0
meas tran s27 find v(y) at=$&at
if s27 lt hi
  let errors = errors + 1
end
let at = 16.250e-9 + rise_0
meas tran s28 find v(y) at=$&at
if s28 gt lo
  let errors = errors + 1
end
let at = 16.750e-9 + rise_0
meas tran s29 find v(y) at=$&at
if s29 gt lo
  let errors = errors + 1
end
let at = 17.250e-9 + rise_0
meas tran s30 find v(y) at=$&at
if s30 gt lo
  let errors = errors + 1
end
let at = 17.750e-9 + rise_0
meas tran s31 find v(y) at=$&at
if s31 gt lo
  let errors = errors + 1
end

* Two high symbols in a row must not dip at the handover.
meas tran high_min min v(y) from=10.300n to=14.800n
meas tran low_max max v(y) from=2.300n to=3.900n

* The 1010 cycles stand for the forwarded clock
meas tran clock_high trig v(y) val=$&half rise=1 td=3.800n targ v(y) val=$&half fall=1 td=3.800n
meas tran clock_period trig v(y) val=$&half rise=1 td=3.800n targ v(y) val=$&half rise=2 td=3.800n

let delay_rise = vector(4)
let delay_fall = vector(4)
let delay_rise[0] = rise_0
let delay_fall[0] = fall_0
let delay_rise[1] = rise_1
let delay_fall[1] = fall_1
let delay_rise[2] = rise_2
let delay_fall[2] = fall_2
let delay_rise[3] = rise_3
let delay_fall[3] = fall_3
let delay_all = vector(8)
let delay_all[0] = rise_0
let delay_all[4] = fall_0
let delay_all[1] = rise_1
let delay_all[5] = fall_1
let delay_all[2] = rise_2
let delay_all[6] = fall_2
let delay_all[3] = rise_3
let delay_all[7] = fall_3
let transition = vector(8)
let transition[0] = trise_0
let transition[4] = tfall_0
let transition[1] = trise_1
let transition[5] = tfall_1
let transition[2] = trise_2
let transition[6] = tfall_2
let transition[3] = trise_3
let transition[7] = tfall_3

echo FIGURES
echo high_min_v = $&high_min
echo low_max_v = $&low_max
let delay_rise_0_ps = rise_0 * 1e12
echo delay_rise_0_ps = $&delay_rise_0_ps
let delay_fall_0_ps = fall_0 * 1e12
echo delay_fall_0_ps = $&delay_fall_0_ps
let delay_rise_1_ps = rise_1 * 1e12
echo delay_rise_1_ps = $&delay_rise_1_ps
let delay_fall_1_ps = fall_1 * 1e12
echo delay_fall_1_ps = $&delay_fall_1_ps
let delay_rise_2_ps = rise_2 * 1e12
echo delay_rise_2_ps = $&delay_rise_2_ps
let delay_fall_2_ps = fall_2 * 1e12
echo delay_fall_2_ps = $&delay_fall_2_ps
let delay_rise_3_ps = rise_3 * 1e12
echo delay_rise_3_ps = $&delay_rise_3_ps
let delay_fall_3_ps = fall_3 * 1e12
echo delay_fall_3_ps = $&delay_fall_3_ps
let rise_time_0_ps = trise_0 * 1e12
echo rise_time_0_ps = $&rise_time_0_ps
let fall_time_0_ps = tfall_0 * 1e12
echo fall_time_0_ps = $&fall_time_0_ps
let rise_time_1_ps = trise_1 * 1e12
echo rise_time_1_ps = $&rise_time_1_ps
let fall_time_1_ps = tfall_1 * 1e12
echo fall_time_1_ps = $&fall_time_1_ps
let rise_time_2_ps = trise_2 * 1e12
echo rise_time_2_ps = $&rise_time_2_ps
let fall_time_2_ps = tfall_2 * 1e12
echo fall_time_2_ps = $&fall_time_2_ps
let rise_time_3_ps = trise_3 * 1e12
echo rise_time_3_ps = $&rise_time_3_ps
let fall_time_3_ps = tfall_3 * 1e12
echo fall_time_3_ps = $&fall_time_3_ps
let delay_spread_ps = (vecmax(delay_rise) - vecmin(delay_rise)) * 1e12
echo delay_spread_ps = $&delay_spread_ps
let delay_spread_fall_ps = (vecmax(delay_fall) - vecmin(delay_fall)) * 1e12
echo delay_spread_fall_ps = $&delay_spread_fall_ps
let delay_max_ps = vecmax(delay_all) * 1e12
echo delay_max_ps = $&delay_max_ps
let transition_max_ps = vecmax(transition) * 1e12
echo transition_max_ps = $&transition_max_ps
let clock_duty_pct = clock_high / clock_period * 100
echo clock_duty_pct = $&clock_duty_pct
echo pattern_errors = $&errors
echo symbols_checked = 28
.endc

.end
