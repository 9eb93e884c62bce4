encoder testbench

Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUTS
* Each symbol holds one bit and toggles the other, so every output follows a single input.
* The sources are inverted by kit inverters of the retimer's output size.
* Every source ramps in 100 ps. Faster ramps push the bench inverters' outputs past the rails.
Vsrc_q0 src_q0 0 0
Vsrc_q1 src_q1 0 PWL(0 {vdd} 1.95n {vdd} 2.05n 0 2.95n 0 3.05n {vdd} 3.95n {vdd} 4.05n 0 4.95n 0 5.05n {vdd})
Vsrc_q2 src_q2 0 {vdd}
Vsrc_q3 src_q3 0 PWL(0 {vdd} 1.95n {vdd} 2.05n 0 2.95n 0 3.05n {vdd} 3.95n {vdd} 4.05n 0 4.95n 0 5.05n {vdd})
Vsrc_q4 src_q4 0 PWL(0 {vdd} 1.95n {vdd} 2.05n 0 2.95n 0 3.05n {vdd} 3.95n {vdd} 4.05n 0 4.95n 0 5.05n {vdd})
Vsrc_q5 src_q5 0 0
Vsrc_q6 src_q6 0 PWL(0 {vdd} 1.95n {vdd} 2.05n 0 2.95n 0 3.05n {vdd} 3.95n {vdd} 4.05n 0 4.95n 0 5.05n {vdd})
Vsrc_q7 src_q7 0 {vdd}
XDRVN_q0 q0 src_q0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_q0 q0 src_q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_q1 q1 src_q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_q1 q1 src_q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_q2 q2 src_q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_q2 q2 src_q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_q3 q3 src_q3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_q3 q3 src_q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_q4 q4 src_q4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_q4 q4 src_q4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_q5 q5 src_q5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_q5 q5 src_q5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_q6 q6 src_q6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_q6 q6 src_q6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDRVN_q7 q7 src_q7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRVP_q7 q7 src_q7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* PHASES FOR THE MUX4 LOADS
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

* CELL AND LOADS
Xdut q0 q1 q2 q3 q4 q5 q6 q7 h0 m0 l0 h1 m1 l1 h2 m2 l2 h3 m3 l3 vdd vss encoder
Xmux_h h0 h1 h2 h3 ph0 ph90 ph180 ph270 y_h vdd vss mux4
Cload_h y_h vss 20f
Xmux_m m0 m1 m2 m3 ph0 ph90 ph180 ph270 y_m vdd vss mux4
Cload_m y_m vss 20f
Xmux_l l0 l1 l2 l3 ph0 ph90 ph180 ph270 y_l vdd vss mux4
Cload_l y_l vss 20f

.tran 0.5p 6n

.control
run
write nodes.raw
let half = v(vdd)[0] / 2

* DELAYS
meas tran d_h_b1_rise trig v(q1) val=$&half rise=1 td=1.8n targ v(h0) val=$&half rise=1 td=1.8n
meas tran d_h_b1_fall trig v(q1) val=$&half fall=1 td=2.8n targ v(h0) val=$&half fall=1 td=2.8n
meas tran d_m_rise trig v(q1) val=$&half rise=1 td=1.8n targ v(m0) val=$&half rise=1 td=1.8n
meas tran d_m_fall trig v(q1) val=$&half fall=1 td=2.8n targ v(m0) val=$&half fall=1 td=2.8n
meas tran d_m_sym1_rise trig v(q3) val=$&half rise=1 td=1.8n targ v(m1) val=$&half rise=1 td=1.8n
meas tran d_m_sym1_fall trig v(q3) val=$&half fall=1 td=2.8n targ v(m1) val=$&half fall=1 td=2.8n
meas tran d_l_b1_rise trig v(q3) val=$&half rise=1 td=1.8n targ v(l1) val=$&half rise=1 td=1.8n
meas tran d_l_b1_fall trig v(q3) val=$&half fall=1 td=2.8n targ v(l1) val=$&half fall=1 td=2.8n
meas tran d_h_b0_rise trig v(q4) val=$&half rise=1 td=1.8n targ v(h2) val=$&half rise=1 td=1.8n
meas tran d_h_b0_fall trig v(q4) val=$&half fall=1 td=2.8n targ v(h2) val=$&half fall=1 td=2.8n
meas tran d_l_b0_rise trig v(q6) val=$&half rise=1 td=1.8n targ v(l3) val=$&half rise=1 td=1.8n
meas tran d_l_b0_fall trig v(q6) val=$&half fall=1 td=2.8n targ v(l3) val=$&half fall=1 td=2.8n

* M AGAINST H AND L
let mismatch = vector(8)
let mismatch[0] = abs(d_m_rise - d_h_b1_rise)
let mismatch[1] = abs(d_m_fall - d_h_b1_fall)
let mismatch[2] = abs(d_m_rise - d_h_b0_rise)
let mismatch[3] = abs(d_m_fall - d_h_b0_fall)
let mismatch[4] = abs(d_m_rise - d_l_b1_rise)
let mismatch[5] = abs(d_m_fall - d_l_b1_fall)
let mismatch[6] = abs(d_m_rise - d_l_b0_rise)
let mismatch[7] = abs(d_m_fall - d_l_b0_fall)

echo FIGURES
let delay_h_b1_rise_ps = d_h_b1_rise * 1e12
echo delay_h_b1_rise_ps = $&delay_h_b1_rise_ps
let delay_h_b1_fall_ps = d_h_b1_fall * 1e12
echo delay_h_b1_fall_ps = $&delay_h_b1_fall_ps
let delay_m_rise_ps = d_m_rise * 1e12
echo delay_m_rise_ps = $&delay_m_rise_ps
let delay_m_fall_ps = d_m_fall * 1e12
echo delay_m_fall_ps = $&delay_m_fall_ps
let delay_m_sym1_rise_ps = d_m_sym1_rise * 1e12
echo delay_m_sym1_rise_ps = $&delay_m_sym1_rise_ps
let delay_m_sym1_fall_ps = d_m_sym1_fall * 1e12
echo delay_m_sym1_fall_ps = $&delay_m_sym1_fall_ps
let delay_l_b1_rise_ps = d_l_b1_rise * 1e12
echo delay_l_b1_rise_ps = $&delay_l_b1_rise_ps
let delay_l_b1_fall_ps = d_l_b1_fall * 1e12
echo delay_l_b1_fall_ps = $&delay_l_b1_fall_ps
let delay_h_b0_rise_ps = d_h_b0_rise * 1e12
echo delay_h_b0_rise_ps = $&delay_h_b0_rise_ps
let delay_h_b0_fall_ps = d_h_b0_fall * 1e12
echo delay_h_b0_fall_ps = $&delay_h_b0_fall_ps
let delay_l_b0_rise_ps = d_l_b0_rise * 1e12
echo delay_l_b0_rise_ps = $&delay_l_b0_rise_ps
let delay_l_b0_fall_ps = d_l_b0_fall * 1e12
echo delay_l_b0_fall_ps = $&delay_l_b0_fall_ps
let mismatch_h_ps = vecmax(mismatch[0,3]) * 1e12
let mismatch_l_ps = vecmax(mismatch[4,7]) * 1e12
let mismatch_ps = vecmax(mismatch) * 1e12
echo mismatch_h_ps = $&mismatch_h_ps
echo mismatch_l_ps = $&mismatch_l_ps
echo mismatch_ps = $&mismatch_ps
let mismatch_ok = mismatch_ps le 5
echo mismatch_ok = $&mismatch_ok
.endc

.end
