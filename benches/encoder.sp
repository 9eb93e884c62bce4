encoder testbench

Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUTS
* Each symbol holds one bit and toggles the other, so every output follows a single input.
* Symbols 0 and 1 change after a falling ph0 and symbols 2 and 3 after a rising ph0, as the
* retimer launches them, so each mux4 load sees its data change outside its window.
* The sources are inverted by kit inverters of the retimer's output size (0.42 and 0.63 um).
* Every source ramps in 100 ps. Faster ramps push the bench inverters' outputs past the rails.
Vsrc_q0 src_q0 0 0
Vsrc_q1 src_q1 0 PWL(0 {vdd} 2.95n {vdd} 3.05n 0 4.95n 0 5.05n {vdd})
Vsrc_q2 src_q2 0 {vdd}
Vsrc_q3 src_q3 0 PWL(0 {vdd} 2.95n {vdd} 3.05n 0 4.95n 0 5.05n {vdd})
Vsrc_q4 src_q4 0 PWL(0 {vdd} 1.95n {vdd} 2.05n 0 3.95n 0 4.05n {vdd})
Vsrc_q5 src_q5 0 0
Vsrc_q6 src_q6 0 PWL(0 {vdd} 1.95n {vdd} 2.05n 0 3.95n 0 4.05n {vdd})
Vsrc_q7 src_q7 0 {vdd}
XDRVN_q0 q0 src_q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDRVP_q0 q0 src_q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XDRVN_q1 q1 src_q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDRVP_q1 q1 src_q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XDRVN_q2 q2 src_q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDRVP_q2 q2 src_q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XDRVN_q3 q3 src_q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDRVP_q3 q3 src_q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XDRVN_q4 q4 src_q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDRVP_q4 q4 src_q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XDRVN_q5 q5 src_q5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDRVP_q5 q5 src_q5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XDRVN_q6 q6 src_q6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDRVP_q6 q6 src_q6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XDRVN_q7 q7 src_q7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDRVP_q7 q7 src_q7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* PHASES FOR THE MUX4 LOADS
* Sources ramp in 100 ps into inverters of 4 and 8 um, the lane bench's size, with 8 fF of phase wire.
* Every ph0 edge is 150 ps ahead of a q edge, about the launch delay of the retimer.
Vsrc_ph0 src_ph0 0 PULSE({vdd} 0 -0.2n 0.1n 0.1n 0.9n 2n)
Vsrc_ph90 src_ph90 0 PULSE({vdd} 0 0.3n 0.1n 0.1n 0.9n 2n)
Vsrc_ph180 src_ph180 0 PULSE({vdd} 0 0.8n 0.1n 0.1n 0.9n 2n)
Vsrc_ph270 src_ph270 0 PULSE({vdd} 0 1.3n 0.1n 0.1n 0.9n 2n)
XDRVN_ph0 ph0 src_ph0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDRVP_ph0 ph0 src_ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDRVN_ph90 ph90 src_ph90 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDRVP_ph90 ph90 src_ph90 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDRVN_ph180 ph180 src_ph180 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDRVP_ph180 ph180 src_ph180 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDRVN_ph270 ph270 src_ph270 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDRVP_ph270 ph270 src_ph270 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* phase wires across the three muxes, about 60 um
Cw_ph0 ph0 vss 8f
Cw_ph90 ph90 vss 8f
Cw_ph180 ph180 vss 8f
Cw_ph270 ph270 vss 8f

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
meas tran d_h_b1_rise trig v(q1) val=$&half rise=1 td=2.8n targ v(h0) val=$&half rise=1 td=2.8n
meas tran d_h_b1_fall trig v(q1) val=$&half fall=1 td=4.8n targ v(h0) val=$&half fall=1 td=4.8n
meas tran d_m_rise trig v(q1) val=$&half rise=1 td=2.8n targ v(m0) val=$&half rise=1 td=2.8n
meas tran d_m_fall trig v(q1) val=$&half fall=1 td=4.8n targ v(m0) val=$&half fall=1 td=4.8n
meas tran d_m_sym1_rise trig v(q3) val=$&half rise=1 td=2.8n targ v(m1) val=$&half rise=1 td=2.8n
meas tran d_m_sym1_fall trig v(q3) val=$&half fall=1 td=4.8n targ v(m1) val=$&half fall=1 td=4.8n
meas tran d_l_b1_rise trig v(q3) val=$&half rise=1 td=2.8n targ v(l1) val=$&half rise=1 td=2.8n
meas tran d_l_b1_fall trig v(q3) val=$&half fall=1 td=4.8n targ v(l1) val=$&half fall=1 td=4.8n
meas tran d_h_b0_rise trig v(q4) val=$&half rise=1 td=1.8n targ v(h2) val=$&half rise=1 td=1.8n
meas tran d_h_b0_fall trig v(q4) val=$&half fall=1 td=3.8n targ v(h2) val=$&half fall=1 td=3.8n
meas tran d_l_b0_rise trig v(q6) val=$&half rise=1 td=1.8n targ v(l3) val=$&half rise=1 td=1.8n
meas tran d_l_b0_fall trig v(q6) val=$&half fall=1 td=3.8n targ v(l3) val=$&half fall=1 td=3.8n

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
