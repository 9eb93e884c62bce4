StrongARM slicer: decision time, kickback, input capacitance

Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* INPUTS
Vinp srcp 0 PWL(0 {vddq/2-0.025} 0.55n {vddq/2-0.025} 2.5n {vddq/2-0.025} 2.55n {vddq/6+0.0025} 4.5n {vddq/6+0.0025} 4.55n {vddq/6-0.0025} 6.5n {vddq/6-0.0025} 6.55n {vddq/6+0.025} 8.5n {vddq/6+0.025} 8.55n {vddq/6-0.025} 10.5n {vddq/6-0.025} 10.55n {vddq/2+0.0025} 12.5n {vddq/2+0.0025} 12.55n {vddq/2-0.0025} 14.5n {vddq/2-0.0025} 14.55n {vddq/2+0.025} 16.5n {vddq/2+0.025} 16.55n {vddq/2-0.025} 18.5n {vddq/2-0.025} 18.55n {5*vddq/6+0.0025} 20.5n {5*vddq/6+0.0025} 20.55n {5*vddq/6-0.0025} 22.5n {5*vddq/6-0.0025} 22.55n {5*vddq/6+0.025} 24.5n {5*vddq/6+0.025} 24.55n {5*vddq/6-0.025})
Vinn srcn 0 PWL(0 {vddq/2+0.025} 0.55n {vddq/2+0.025} 2.5n {vddq/2+0.025} 2.55n {vddq/6-0.0025} 4.5n {vddq/6-0.0025} 4.55n {vddq/6+0.0025} 6.5n {vddq/6+0.0025} 6.55n {vddq/6-0.025} 8.5n {vddq/6-0.025} 8.55n {vddq/6+0.025} 10.5n {vddq/6+0.025} 10.55n {vddq/2-0.0025} 12.5n {vddq/2-0.0025} 12.55n {vddq/2+0.0025} 14.5n {vddq/2+0.0025} 14.55n {vddq/2-0.025} 16.5n {vddq/2-0.025} 16.55n {vddq/2+0.025} 18.5n {vddq/2+0.025} 18.55n {5*vddq/6-0.0025} 20.5n {5*vddq/6-0.0025} 20.55n {5*vddq/6+0.0025} 22.5n {5*vddq/6+0.0025} 22.55n {5*vddq/6-0.025} 24.5n {5*vddq/6-0.025} 24.55n {5*vddq/6+0.025})
Rsp srcp inp 50
Rsn srcn inn 50

* CLOCK
Vck ckn 0 PULSE({vdd} 0 1n 50p 50p 0.95n 2n)
XMPD clk ckn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND clk ckn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_clk clk 0 10f $ wire estimate

XDUT inp inn clk q qb vdd 0 strongarm

* DEMUX CAPTURE INPUT ON Q
* The demux master stage loads q with the gates of its two input devices. They are tied to
* their own rails here, because the stage's clocked inner nodes belong to the demux bench.
XMLP vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLN 0 q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_q q 0 10f $ wire estimate
Cw_qb qb 0 2f $ wire estimate

* INPUT CAPACITANCE, RESET AND DECIDED
Vcr srccr 0 DC {vddq/2+0.025} AC 1
Rcr srccr incr 50
Vce srcce 0 DC {vddq/2+0.025} AC 1
Rce srcce ince 50
Vcn srccn 0 {vddq/2-0.025}
Rcn srccn incn 50
XCR incr incn 0 qcr qbcr vdd 0 strongarm
XCE ince incn vdd qce qbce vdd 0 strongarm
Cw_qcr qcr 0 10f $ wire estimate
Cw_qbcr qbcr 0 2f $ wire estimate
Cw_qce qce 0 10f $ wire estimate
Cw_qbce qbce 0 2f $ wire estimate

* The SR latches have two stable states, so the outputs start low rather than midway.
.ic v(q)=0 v(qcr)=0

.tran 2p 27n

.control
ac lin 1 1G 1G
let cin_reset_ff = -1e15 * imag(i(vcr)) / (2 * pi * 1e9)
let cin_eval_ff = -1e15 * imag(i(vce)) / (2 * pi * 1e9)
let cin_avg_ff = (cin_reset_ff + cin_eval_ff) / 2
echo "cin_reset_ff = $&cin_reset_ff"
echo "cin_eval_ff = $&cin_eval_ff"
echo "cin_avg_ff = $&cin_avg_ff"

run
write nodes.raw
let half = v(vdd)[0] / 2
let kick = v(inn) - v(srcn)

* DECISIONS
meas tran tr_5mv_lo_up TRIG v(clk) VAL=$&half RISE=2 TARG v(q) VAL=$&half TD=2.9n RISE=1 > /dev/null
meas tran tf_5mv_lo_up TRIG v(clk) VAL=$&half RISE=2 TARG v(qb) VAL=$&half TD=2.9n FALL=1 > /dev/null
meas tran qv_5mv_lo_up FIND v(q) AT=4.4n > /dev/null
meas tran tr_5mv_lo_dn TRIG v(clk) VAL=$&half RISE=3 TARG v(qb) VAL=$&half TD=4.9n RISE=1 > /dev/null
meas tran tf_5mv_lo_dn TRIG v(clk) VAL=$&half RISE=3 TARG v(q) VAL=$&half TD=4.9n FALL=1 > /dev/null
meas tran qv_5mv_lo_dn FIND v(q) AT=6.4n > /dev/null
meas tran tr_50mv_lo_up TRIG v(clk) VAL=$&half RISE=4 TARG v(q) VAL=$&half TD=6.9n RISE=1 > /dev/null
meas tran tf_50mv_lo_up TRIG v(clk) VAL=$&half RISE=4 TARG v(qb) VAL=$&half TD=6.9n FALL=1 > /dev/null
meas tran qv_50mv_lo_up FIND v(q) AT=8.4n > /dev/null
meas tran tr_50mv_lo_dn TRIG v(clk) VAL=$&half RISE=5 TARG v(qb) VAL=$&half TD=8.9n RISE=1 > /dev/null
meas tran tf_50mv_lo_dn TRIG v(clk) VAL=$&half RISE=5 TARG v(q) VAL=$&half TD=8.9n FALL=1 > /dev/null
meas tran qv_50mv_lo_dn FIND v(q) AT=10.4n > /dev/null
meas tran tr_5mv_mid_up TRIG v(clk) VAL=$&half RISE=6 TARG v(q) VAL=$&half TD=10.9n RISE=1 > /dev/null
meas tran tf_5mv_mid_up TRIG v(clk) VAL=$&half RISE=6 TARG v(qb) VAL=$&half TD=10.9n FALL=1 > /dev/null
meas tran qv_5mv_mid_up FIND v(q) AT=12.4n > /dev/null
meas tran tr_5mv_mid_dn TRIG v(clk) VAL=$&half RISE=7 TARG v(qb) VAL=$&half TD=12.9n RISE=1 > /dev/null
meas tran tf_5mv_mid_dn TRIG v(clk) VAL=$&half RISE=7 TARG v(q) VAL=$&half TD=12.9n FALL=1 > /dev/null
meas tran qv_5mv_mid_dn FIND v(q) AT=14.4n > /dev/null
meas tran tr_50mv_mid_up TRIG v(clk) VAL=$&half RISE=8 TARG v(q) VAL=$&half TD=14.9n RISE=1 > /dev/null
meas tran tf_50mv_mid_up TRIG v(clk) VAL=$&half RISE=8 TARG v(qb) VAL=$&half TD=14.9n FALL=1 > /dev/null
meas tran qv_50mv_mid_up FIND v(q) AT=16.4n > /dev/null
meas tran tr_50mv_mid_dn TRIG v(clk) VAL=$&half RISE=9 TARG v(qb) VAL=$&half TD=16.9n RISE=1 > /dev/null
meas tran tf_50mv_mid_dn TRIG v(clk) VAL=$&half RISE=9 TARG v(q) VAL=$&half TD=16.9n FALL=1 > /dev/null
meas tran qv_50mv_mid_dn FIND v(q) AT=18.4n > /dev/null
meas tran tr_5mv_hi_up TRIG v(clk) VAL=$&half RISE=10 TARG v(q) VAL=$&half TD=18.9n RISE=1 > /dev/null
meas tran tf_5mv_hi_up TRIG v(clk) VAL=$&half RISE=10 TARG v(qb) VAL=$&half TD=18.9n FALL=1 > /dev/null
meas tran qv_5mv_hi_up FIND v(q) AT=20.4n > /dev/null
meas tran tr_5mv_hi_dn TRIG v(clk) VAL=$&half RISE=11 TARG v(qb) VAL=$&half TD=20.9n RISE=1 > /dev/null
meas tran tf_5mv_hi_dn TRIG v(clk) VAL=$&half RISE=11 TARG v(q) VAL=$&half TD=20.9n FALL=1 > /dev/null
meas tran qv_5mv_hi_dn FIND v(q) AT=22.4n > /dev/null
meas tran tr_50mv_hi_up TRIG v(clk) VAL=$&half RISE=12 TARG v(q) VAL=$&half TD=22.9n RISE=1 > /dev/null
meas tran tf_50mv_hi_up TRIG v(clk) VAL=$&half RISE=12 TARG v(qb) VAL=$&half TD=22.9n FALL=1 > /dev/null
meas tran qv_50mv_hi_up FIND v(q) AT=24.4n > /dev/null
meas tran tr_50mv_hi_dn TRIG v(clk) VAL=$&half RISE=13 TARG v(qb) VAL=$&half TD=24.9n RISE=1 > /dev/null
meas tran tf_50mv_hi_dn TRIG v(clk) VAL=$&half RISE=13 TARG v(q) VAL=$&half TD=24.9n FALL=1 > /dev/null
meas tran qv_50mv_hi_dn FIND v(q) AT=26.4n > /dev/null


* KICKBACK ON INN
* The drop across the 50 Ohm source of inn, both signs, over a window that spans the evaluation
* edge, the decision and the reset edge. Both edges count, because in the lane a slicer's reset
* edge falls on the evaluation edge of the opposite phase.
meas tran kmax_lo MAX kick FROM=2.6n TO=4.4n > /dev/null
meas tran kmin_lo MIN kick FROM=2.6n TO=4.4n > /dev/null
meas tran kmax_mid MAX kick FROM=10.6n TO=12.4n > /dev/null
meas tran kmin_mid MIN kick FROM=10.6n TO=12.4n > /dev/null
meas tran kmax_hi MAX kick FROM=18.6n TO=20.4n > /dev/null
meas tran kmin_hi MIN kick FROM=18.6n TO=20.4n > /dev/null

* FIGURES
let errors = 0
let t_5mv_lo_up = 1e12 * (tr_5mv_lo_up + tf_5mv_lo_up + abs(tr_5mv_lo_up - tf_5mv_lo_up)) / 2
let errors = errors + (qv_5mv_lo_up lt 0.9)
let t_5mv_lo_dn = 1e12 * (tr_5mv_lo_dn + tf_5mv_lo_dn + abs(tr_5mv_lo_dn - tf_5mv_lo_dn)) / 2
let errors = errors + (qv_5mv_lo_dn gt 0.9)
let t_50mv_lo_up = 1e12 * (tr_50mv_lo_up + tf_50mv_lo_up + abs(tr_50mv_lo_up - tf_50mv_lo_up)) / 2
let errors = errors + (qv_50mv_lo_up lt 0.9)
let t_50mv_lo_dn = 1e12 * (tr_50mv_lo_dn + tf_50mv_lo_dn + abs(tr_50mv_lo_dn - tf_50mv_lo_dn)) / 2
let errors = errors + (qv_50mv_lo_dn gt 0.9)
let t_5mv_mid_up = 1e12 * (tr_5mv_mid_up + tf_5mv_mid_up + abs(tr_5mv_mid_up - tf_5mv_mid_up)) / 2
let errors = errors + (qv_5mv_mid_up lt 0.9)
let t_5mv_mid_dn = 1e12 * (tr_5mv_mid_dn + tf_5mv_mid_dn + abs(tr_5mv_mid_dn - tf_5mv_mid_dn)) / 2
let errors = errors + (qv_5mv_mid_dn gt 0.9)
let t_50mv_mid_up = 1e12 * (tr_50mv_mid_up + tf_50mv_mid_up + abs(tr_50mv_mid_up - tf_50mv_mid_up)) / 2
let errors = errors + (qv_50mv_mid_up lt 0.9)
let t_50mv_mid_dn = 1e12 * (tr_50mv_mid_dn + tf_50mv_mid_dn + abs(tr_50mv_mid_dn - tf_50mv_mid_dn)) / 2
let errors = errors + (qv_50mv_mid_dn gt 0.9)
let t_5mv_hi_up = 1e12 * (tr_5mv_hi_up + tf_5mv_hi_up + abs(tr_5mv_hi_up - tf_5mv_hi_up)) / 2
let errors = errors + (qv_5mv_hi_up lt 0.9)
let t_5mv_hi_dn = 1e12 * (tr_5mv_hi_dn + tf_5mv_hi_dn + abs(tr_5mv_hi_dn - tf_5mv_hi_dn)) / 2
let errors = errors + (qv_5mv_hi_dn gt 0.9)
let t_50mv_hi_up = 1e12 * (tr_50mv_hi_up + tf_50mv_hi_up + abs(tr_50mv_hi_up - tf_50mv_hi_up)) / 2
let errors = errors + (qv_50mv_hi_up lt 0.9)
let t_50mv_hi_dn = 1e12 * (tr_50mv_hi_dn + tf_50mv_hi_dn + abs(tr_50mv_hi_dn - tf_50mv_hi_dn)) / 2
let errors = errors + (qv_50mv_hi_dn gt 0.9)
let dec_5mv_lo_ps = (t_5mv_lo_up + t_5mv_lo_dn + abs(t_5mv_lo_up - t_5mv_lo_dn)) / 2
echo "dec_5mv_lo_ps = $&dec_5mv_lo_ps"
let dec_5mv_mid_ps = (t_5mv_mid_up + t_5mv_mid_dn + abs(t_5mv_mid_up - t_5mv_mid_dn)) / 2
echo "dec_5mv_mid_ps = $&dec_5mv_mid_ps"
let dec_5mv_hi_ps = (t_5mv_hi_up + t_5mv_hi_dn + abs(t_5mv_hi_up - t_5mv_hi_dn)) / 2
echo "dec_5mv_hi_ps = $&dec_5mv_hi_ps"
let dec_50mv_lo_ps = (t_50mv_lo_up + t_50mv_lo_dn + abs(t_50mv_lo_up - t_50mv_lo_dn)) / 2
echo "dec_50mv_lo_ps = $&dec_50mv_lo_ps"
let dec_50mv_mid_ps = (t_50mv_mid_up + t_50mv_mid_dn + abs(t_50mv_mid_up - t_50mv_mid_dn)) / 2
echo "dec_50mv_mid_ps = $&dec_50mv_mid_ps"
let dec_50mv_hi_ps = (t_50mv_hi_up + t_50mv_hi_dn + abs(t_50mv_hi_up - t_50mv_hi_dn)) / 2
echo "dec_50mv_hi_ps = $&dec_50mv_hi_ps"
let worst = (dec_5mv_lo_ps + dec_5mv_mid_ps + abs(dec_5mv_lo_ps - dec_5mv_mid_ps)) / 2
let dec_5mv_worst_ps = (worst + dec_5mv_hi_ps + abs(worst - dec_5mv_hi_ps)) / 2
echo "dec_5mv_worst_ps = $&dec_5mv_worst_ps"
let kick_lo_mv = 1e3 * (kmax_lo - kmin_lo + abs(kmax_lo + kmin_lo)) / 2
echo "kick_lo_mv = $&kick_lo_mv"
let kick_mid_mv = 1e3 * (kmax_mid - kmin_mid + abs(kmax_mid + kmin_mid)) / 2
echo "kick_mid_mv = $&kick_mid_mv"
let kick_hi_mv = 1e3 * (kmax_hi - kmin_hi + abs(kmax_hi + kmin_hi)) / 2
echo "kick_hi_mv = $&kick_hi_mv"
echo "decision_errors = $&errors"
rusage time
.endc

.end
