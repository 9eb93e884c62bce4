Calibration comparator: decisions at 1 and 20 mV, valid delay, tap kick

Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vddq vddq 0 {vddq}

* PAD
* The driver stands as a source through 50 Ohm. Each tap is approached from 20 mV and 1 mV
* on both sides, in both swaps, with the inputs moved 2 ns after the clock falls.

Vpad pad_src 0 PWL(0 {vddq/3+0.0200} 70n {vddq/3+0.0200} 70.1n {vddq/3-0.0010}
+ 122n {vddq/3-0.0010} 122.1n {vddq/3-0.0200} 174n {vddq/3-0.0200} 174.1n {vddq/3+0.0010}
+ 226n {vddq/3+0.0010} 226.1n {vddq/3+0.0200} 278n {vddq/3+0.0200} 278.1n {vddq/3-0.0010}
+ 330n {vddq/3-0.0010} 330.1n {vddq/3-0.0200} 382n {vddq/3-0.0200} 382.1n {vddq/3+0.0010}
+ 434n {vddq/3+0.0010} 434.1n {2*vddq/3+0.0200} 486n {2*vddq/3+0.0200} 486.1n {2*vddq/3-0.0010}
+ 538n {2*vddq/3-0.0010} 538.1n {2*vddq/3-0.0200} 590n {2*vddq/3-0.0200}
+ 590.1n {2*vddq/3+0.0010} 642n {2*vddq/3+0.0010} 642.1n {2*vddq/3+0.0200}
+ 694n {2*vddq/3+0.0200} 694.1n {2*vddq/3-0.0010} 746n {2*vddq/3-0.0010}
+ 746.1n {2*vddq/3-0.0200} 798n {2*vddq/3-0.0200} 798.1n {2*vddq/3+0.0010}
+ 860n {2*vddq/3+0.0010})
Rdrv pad_src pad 50
Xpad pad vddq 0 pad

* LOGIC INPUTS
* Each source is turned over by a bench inverter, as the logic's output stage would drive it.
Vck ck_src 0 PULSE({vdd} 0 40n 100p 100p 28n 52n)
Vsel sel_src 0 PWL(0 {vdd} 434n {vdd} 434.1n 0)
Vswap swap_src 0 PWL(0 {vdd} 226n {vdd} 226.1n 0 434n 0 434.1n {vdd} 642n {vdd} 642.1n 0)
XMPCL clock ck_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCL clock ck_src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_clock clock 0 20f $ wire estimate: from the logic
XMPSE select sel_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSE select sel_src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_select select 0 20f $ wire estimate: from the logic
XMPSW swap swap_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSW swap swap_src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_swap swap 0 20f $ wire estimate: from the logic

XLADDER tap1 tap2 vddq 0 tx_ladder
XDUT pad tap1 tap2 clock select swap decision valid vddc 0 cal_comparator

* LOGIC LOAD
* Each output reaches a synchroniser flop through a wire. The flop's input devices are tied
* to their own rails here, because its inner nodes belong to the logic.
Cw_decision decision 0 20f $ wire estimate: to the logic
Cw_valid valid 0 20f $ wire estimate: to the logic
XMPLD vdd decision vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNLD 0 decision 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPLV vdd valid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNLV 0 valid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The SR latch has two stable states, so it starts low rather than midway.
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* A held difference of 1 mV must survive the evaluation: at the default tolerances the trim
* bench saw decisions off by several mV, and reltol=1e-4 decides as 1e-5 does.
.options reltol=1e-4
.tran 20p 860n

.control
run
write nodes.raw
let half = v(vdd)[0] / 2
let diff = v(xdut.ga) - v(xdut.gb)

* DECISIONS
meas tran dv0 TRIG v(clock) VAL=$&half TD=35n RISE=1 TARG v(valid) VAL=$&half TD=35n RISE=1 > /dev/null
meas tran da0 FIND v(decision) WHEN v(valid)=$&half RISE=1 TD=35n > /dev/null
meas tran db0 FIND v(decision) AT=66n > /dev/null
meas tran va0 FIND v(valid) AT=66n > /dev/null
meas tran vb0 FIND v(valid) AT=74n > /dev/null
meas tran gi0 FIND diff AT=39.9n > /dev/null
meas tran te0 FIND v(tap1) AT=40n > /dev/null
meas tran dv1 TRIG v(clock) VAL=$&half TD=87n RISE=1 TARG v(valid) VAL=$&half TD=87n RISE=1 > /dev/null
meas tran da1 FIND v(decision) WHEN v(valid)=$&half RISE=1 TD=87n > /dev/null
meas tran db1 FIND v(decision) AT=118n > /dev/null
meas tran va1 FIND v(valid) AT=118n > /dev/null
meas tran vb1 FIND v(valid) AT=126n > /dev/null
meas tran gi1 FIND diff AT=91.9n > /dev/null
meas tran te1 FIND v(tap1) AT=92n > /dev/null
meas tran dv2 TRIG v(clock) VAL=$&half TD=139n RISE=1 TARG v(valid) VAL=$&half TD=139n RISE=1 > /dev/null
meas tran da2 FIND v(decision) WHEN v(valid)=$&half RISE=1 TD=139n > /dev/null
meas tran db2 FIND v(decision) AT=170n > /dev/null
meas tran va2 FIND v(valid) AT=170n > /dev/null
meas tran vb2 FIND v(valid) AT=178n > /dev/null
meas tran gi2 FIND diff AT=143.9n > /dev/null
meas tran te2 FIND v(tap1) AT=144n > /dev/null
meas tran dv3 TRIG v(clock) VAL=$&half TD=191n RISE=1 TARG v(valid) VAL=$&half TD=191n RISE=1 > /dev/null
meas tran da3 FIND v(decision) WHEN v(valid)=$&half RISE=1 TD=191n > /dev/null
meas tran db3 FIND v(decision) AT=222n > /dev/null
meas tran va3 FIND v(valid) AT=222n > /dev/null
meas tran vb3 FIND v(valid) AT=230n > /dev/null
meas tran gi3 FIND diff AT=195.9n > /dev/null
meas tran te3 FIND v(tap1) AT=196n > /dev/null
meas tran dv4 TRIG v(clock) VAL=$&half TD=243n RISE=1 TARG v(valid) VAL=$&half TD=243n RISE=1 > /dev/null
meas tran da4 FIND v(decision) WHEN v(valid)=$&half RISE=1 TD=243n > /dev/null
meas tran db4 FIND v(decision) AT=274n > /dev/null
meas tran va4 FIND v(valid) AT=274n > /dev/null
meas tran vb4 FIND v(valid) AT=282n > /dev/null
meas tran gi4 FIND diff AT=247.9n > /dev/null
meas tran te4 FIND v(tap1) AT=248n > /dev/null
meas tran dv5 TRIG v(clock) VAL=$&half TD=295n RISE=1 TARG v(valid) VAL=$&half TD=295n RISE=1 > /dev/null
meas tran da5 FIND v(decision) WHEN v(valid)=$&half RISE=1 TD=295n > /dev/null
meas tran db5 FIND v(decision) AT=326n > /dev/null
meas tran va5 FIND v(valid) AT=326n > /dev/null
meas tran vb5 FIND v(valid) AT=334n > /dev/null
meas tran gi5 FIND diff AT=299.9n > /dev/null
meas tran te5 FIND v(tap1) AT=300n > /dev/null
meas tran dv6 TRIG v(clock) VAL=$&half TD=347n RISE=1 TARG v(valid) VAL=$&half TD=347n RISE=1 > /dev/null
meas tran da6 FIND v(decision) WHEN v(valid)=$&half RISE=1 TD=347n > /dev/null
meas tran db6 FIND v(decision) AT=378n > /dev/null
meas tran va6 FIND v(valid) AT=378n > /dev/null
meas tran vb6 FIND v(valid) AT=386n > /dev/null
meas tran gi6 FIND diff AT=351.9n > /dev/null
meas tran te6 FIND v(tap1) AT=352n > /dev/null
meas tran dv7 TRIG v(clock) VAL=$&half TD=399n RISE=1 TARG v(valid) VAL=$&half TD=399n RISE=1 > /dev/null
meas tran da7 FIND v(decision) WHEN v(valid)=$&half RISE=1 TD=399n > /dev/null
meas tran db7 FIND v(decision) AT=430n > /dev/null
meas tran va7 FIND v(valid) AT=430n > /dev/null
meas tran vb7 FIND v(valid) AT=438n > /dev/null
meas tran gi7 FIND diff AT=403.9n > /dev/null
meas tran te7 FIND v(tap1) AT=404n > /dev/null
meas tran dv8 TRIG v(clock) VAL=$&half TD=451n RISE=1 TARG v(valid) VAL=$&half TD=451n RISE=1 > /dev/null
meas tran da8 FIND v(decision) WHEN v(valid)=$&half RISE=1 TD=451n > /dev/null
meas tran db8 FIND v(decision) AT=482n > /dev/null
meas tran va8 FIND v(valid) AT=482n > /dev/null
meas tran vb8 FIND v(valid) AT=490n > /dev/null
meas tran gi8 FIND diff AT=455.9n > /dev/null
meas tran te8 FIND v(tap2) AT=456n > /dev/null
meas tran dv9 TRIG v(clock) VAL=$&half TD=503n RISE=1 TARG v(valid) VAL=$&half TD=503n RISE=1 > /dev/null
meas tran da9 FIND v(decision) WHEN v(valid)=$&half RISE=1 TD=503n > /dev/null
meas tran db9 FIND v(decision) AT=534n > /dev/null
meas tran va9 FIND v(valid) AT=534n > /dev/null
meas tran vb9 FIND v(valid) AT=542n > /dev/null
meas tran gi9 FIND diff AT=507.9n > /dev/null
meas tran te9 FIND v(tap2) AT=508n > /dev/null
meas tran dv10 TRIG v(clock) VAL=$&half TD=555n RISE=1 TARG v(valid) VAL=$&half TD=555n RISE=1 > /dev/null
meas tran da10 FIND v(decision) WHEN v(valid)=$&half RISE=1 TD=555n > /dev/null
meas tran db10 FIND v(decision) AT=586n > /dev/null
meas tran va10 FIND v(valid) AT=586n > /dev/null
meas tran vb10 FIND v(valid) AT=594n > /dev/null
meas tran gi10 FIND diff AT=559.9n > /dev/null
meas tran te10 FIND v(tap2) AT=560n > /dev/null
meas tran dv11 TRIG v(clock) VAL=$&half TD=607n RISE=1 TARG v(valid) VAL=$&half TD=607n RISE=1 > /dev/null
meas tran da11 FIND v(decision) WHEN v(valid)=$&half RISE=1 TD=607n > /dev/null
meas tran db11 FIND v(decision) AT=638n > /dev/null
meas tran va11 FIND v(valid) AT=638n > /dev/null
meas tran vb11 FIND v(valid) AT=646n > /dev/null
meas tran gi11 FIND diff AT=611.9n > /dev/null
meas tran te11 FIND v(tap2) AT=612n > /dev/null
meas tran dv12 TRIG v(clock) VAL=$&half TD=659n RISE=1 TARG v(valid) VAL=$&half TD=659n RISE=1 > /dev/null
meas tran da12 FIND v(decision) WHEN v(valid)=$&half RISE=1 TD=659n > /dev/null
meas tran db12 FIND v(decision) AT=690n > /dev/null
meas tran va12 FIND v(valid) AT=690n > /dev/null
meas tran vb12 FIND v(valid) AT=698n > /dev/null
meas tran gi12 FIND diff AT=663.9n > /dev/null
meas tran te12 FIND v(tap2) AT=664n > /dev/null
meas tran dv13 TRIG v(clock) VAL=$&half TD=711n RISE=1 TARG v(valid) VAL=$&half TD=711n RISE=1 > /dev/null
meas tran da13 FIND v(decision) WHEN v(valid)=$&half RISE=1 TD=711n > /dev/null
meas tran db13 FIND v(decision) AT=742n > /dev/null
meas tran va13 FIND v(valid) AT=742n > /dev/null
meas tran vb13 FIND v(valid) AT=750n > /dev/null
meas tran gi13 FIND diff AT=715.9n > /dev/null
meas tran te13 FIND v(tap2) AT=716n > /dev/null
meas tran dv14 TRIG v(clock) VAL=$&half TD=763n RISE=1 TARG v(valid) VAL=$&half TD=763n RISE=1 > /dev/null
meas tran da14 FIND v(decision) WHEN v(valid)=$&half RISE=1 TD=763n > /dev/null
meas tran db14 FIND v(decision) AT=794n > /dev/null
meas tran va14 FIND v(valid) AT=794n > /dev/null
meas tran vb14 FIND v(valid) AT=802n > /dev/null
meas tran gi14 FIND diff AT=767.9n > /dev/null
meas tran te14 FIND v(tap2) AT=768n > /dev/null
meas tran dv15 TRIG v(clock) VAL=$&half TD=815n RISE=1 TARG v(valid) VAL=$&half TD=815n RISE=1 > /dev/null
meas tran da15 FIND v(decision) WHEN v(valid)=$&half RISE=1 TD=815n > /dev/null
meas tran db15 FIND v(decision) AT=846n > /dev/null
meas tran va15 FIND v(valid) AT=846n > /dev/null
meas tran vb15 FIND v(valid) AT=854n > /dev/null
meas tran gi15 FIND diff AT=819.9n > /dev/null
meas tran te15 FIND v(tap2) AT=820n > /dev/null

* TAP DISTURBANCE
* Against each tap's value before the first clock edge. The kick is the worst from a clock
* edge to 2 ns before the inputs move, the select figure the worst in the 20 ns after tap2
* is first selected, and the edge error the value at each clock edge, where it is sampled.
meas tran t1_rest AVG v(tap1) FROM=20n TO=39n > /dev/null
meas tran t2_rest AVG v(tap2) FROM=20n TO=39n > /dev/null
let e1 = v(tap1) - t1_rest
let e2 = v(tap2) - t2_rest
let kick = 0

meas tran hi1_0 MAX e1 FROM=39n TO=69n > /dev/null
meas tran lo1_0 MIN e1 FROM=39n TO=69n > /dev/null
let kick = (kick + hi1_0 + abs(kick - hi1_0)) / 2
let kick = (kick - lo1_0 + abs(kick + lo1_0)) / 2
meas tran hi2_0 MAX e2 FROM=39n TO=69n > /dev/null
meas tran lo2_0 MIN e2 FROM=39n TO=69n > /dev/null
let kick = (kick + hi2_0 + abs(kick - hi2_0)) / 2
let kick = (kick - lo2_0 + abs(kick + lo2_0)) / 2
meas tran hi1_1 MAX e1 FROM=91n TO=121n > /dev/null
meas tran lo1_1 MIN e1 FROM=91n TO=121n > /dev/null
let kick = (kick + hi1_1 + abs(kick - hi1_1)) / 2
let kick = (kick - lo1_1 + abs(kick + lo1_1)) / 2
meas tran hi2_1 MAX e2 FROM=91n TO=121n > /dev/null
meas tran lo2_1 MIN e2 FROM=91n TO=121n > /dev/null
let kick = (kick + hi2_1 + abs(kick - hi2_1)) / 2
let kick = (kick - lo2_1 + abs(kick + lo2_1)) / 2
meas tran hi1_2 MAX e1 FROM=143n TO=173n > /dev/null
meas tran lo1_2 MIN e1 FROM=143n TO=173n > /dev/null
let kick = (kick + hi1_2 + abs(kick - hi1_2)) / 2
let kick = (kick - lo1_2 + abs(kick + lo1_2)) / 2
meas tran hi2_2 MAX e2 FROM=143n TO=173n > /dev/null
meas tran lo2_2 MIN e2 FROM=143n TO=173n > /dev/null
let kick = (kick + hi2_2 + abs(kick - hi2_2)) / 2
let kick = (kick - lo2_2 + abs(kick + lo2_2)) / 2
meas tran hi1_3 MAX e1 FROM=195n TO=225n > /dev/null
meas tran lo1_3 MIN e1 FROM=195n TO=225n > /dev/null
let kick = (kick + hi1_3 + abs(kick - hi1_3)) / 2
let kick = (kick - lo1_3 + abs(kick + lo1_3)) / 2
meas tran hi2_3 MAX e2 FROM=195n TO=225n > /dev/null
meas tran lo2_3 MIN e2 FROM=195n TO=225n > /dev/null
let kick = (kick + hi2_3 + abs(kick - hi2_3)) / 2
let kick = (kick - lo2_3 + abs(kick + lo2_3)) / 2
meas tran hi1_4 MAX e1 FROM=247n TO=277n > /dev/null
meas tran lo1_4 MIN e1 FROM=247n TO=277n > /dev/null
let kick = (kick + hi1_4 + abs(kick - hi1_4)) / 2
let kick = (kick - lo1_4 + abs(kick + lo1_4)) / 2
meas tran hi2_4 MAX e2 FROM=247n TO=277n > /dev/null
meas tran lo2_4 MIN e2 FROM=247n TO=277n > /dev/null
let kick = (kick + hi2_4 + abs(kick - hi2_4)) / 2
let kick = (kick - lo2_4 + abs(kick + lo2_4)) / 2
meas tran hi1_5 MAX e1 FROM=299n TO=329n > /dev/null
meas tran lo1_5 MIN e1 FROM=299n TO=329n > /dev/null
let kick = (kick + hi1_5 + abs(kick - hi1_5)) / 2
let kick = (kick - lo1_5 + abs(kick + lo1_5)) / 2
meas tran hi2_5 MAX e2 FROM=299n TO=329n > /dev/null
meas tran lo2_5 MIN e2 FROM=299n TO=329n > /dev/null
let kick = (kick + hi2_5 + abs(kick - hi2_5)) / 2
let kick = (kick - lo2_5 + abs(kick + lo2_5)) / 2
meas tran hi1_6 MAX e1 FROM=351n TO=381n > /dev/null
meas tran lo1_6 MIN e1 FROM=351n TO=381n > /dev/null
let kick = (kick + hi1_6 + abs(kick - hi1_6)) / 2
let kick = (kick - lo1_6 + abs(kick + lo1_6)) / 2
meas tran hi2_6 MAX e2 FROM=351n TO=381n > /dev/null
meas tran lo2_6 MIN e2 FROM=351n TO=381n > /dev/null
let kick = (kick + hi2_6 + abs(kick - hi2_6)) / 2
let kick = (kick - lo2_6 + abs(kick + lo2_6)) / 2
meas tran hi1_7 MAX e1 FROM=403n TO=433n > /dev/null
meas tran lo1_7 MIN e1 FROM=403n TO=433n > /dev/null
let kick = (kick + hi1_7 + abs(kick - hi1_7)) / 2
let kick = (kick - lo1_7 + abs(kick + lo1_7)) / 2
meas tran hi2_7 MAX e2 FROM=403n TO=433n > /dev/null
meas tran lo2_7 MIN e2 FROM=403n TO=433n > /dev/null
let kick = (kick + hi2_7 + abs(kick - hi2_7)) / 2
let kick = (kick - lo2_7 + abs(kick + lo2_7)) / 2
meas tran hi1_8 MAX e1 FROM=455n TO=485n > /dev/null
meas tran lo1_8 MIN e1 FROM=455n TO=485n > /dev/null
let kick = (kick + hi1_8 + abs(kick - hi1_8)) / 2
let kick = (kick - lo1_8 + abs(kick + lo1_8)) / 2
meas tran hi2_8 MAX e2 FROM=455n TO=485n > /dev/null
meas tran lo2_8 MIN e2 FROM=455n TO=485n > /dev/null
let kick = (kick + hi2_8 + abs(kick - hi2_8)) / 2
let kick = (kick - lo2_8 + abs(kick + lo2_8)) / 2
meas tran hi1_9 MAX e1 FROM=507n TO=537n > /dev/null
meas tran lo1_9 MIN e1 FROM=507n TO=537n > /dev/null
let kick = (kick + hi1_9 + abs(kick - hi1_9)) / 2
let kick = (kick - lo1_9 + abs(kick + lo1_9)) / 2
meas tran hi2_9 MAX e2 FROM=507n TO=537n > /dev/null
meas tran lo2_9 MIN e2 FROM=507n TO=537n > /dev/null
let kick = (kick + hi2_9 + abs(kick - hi2_9)) / 2
let kick = (kick - lo2_9 + abs(kick + lo2_9)) / 2
meas tran hi1_10 MAX e1 FROM=559n TO=589n > /dev/null
meas tran lo1_10 MIN e1 FROM=559n TO=589n > /dev/null
let kick = (kick + hi1_10 + abs(kick - hi1_10)) / 2
let kick = (kick - lo1_10 + abs(kick + lo1_10)) / 2
meas tran hi2_10 MAX e2 FROM=559n TO=589n > /dev/null
meas tran lo2_10 MIN e2 FROM=559n TO=589n > /dev/null
let kick = (kick + hi2_10 + abs(kick - hi2_10)) / 2
let kick = (kick - lo2_10 + abs(kick + lo2_10)) / 2
meas tran hi1_11 MAX e1 FROM=611n TO=641n > /dev/null
meas tran lo1_11 MIN e1 FROM=611n TO=641n > /dev/null
let kick = (kick + hi1_11 + abs(kick - hi1_11)) / 2
let kick = (kick - lo1_11 + abs(kick + lo1_11)) / 2
meas tran hi2_11 MAX e2 FROM=611n TO=641n > /dev/null
meas tran lo2_11 MIN e2 FROM=611n TO=641n > /dev/null
let kick = (kick + hi2_11 + abs(kick - hi2_11)) / 2
let kick = (kick - lo2_11 + abs(kick + lo2_11)) / 2
meas tran hi1_12 MAX e1 FROM=663n TO=693n > /dev/null
meas tran lo1_12 MIN e1 FROM=663n TO=693n > /dev/null
let kick = (kick + hi1_12 + abs(kick - hi1_12)) / 2
let kick = (kick - lo1_12 + abs(kick + lo1_12)) / 2
meas tran hi2_12 MAX e2 FROM=663n TO=693n > /dev/null
meas tran lo2_12 MIN e2 FROM=663n TO=693n > /dev/null
let kick = (kick + hi2_12 + abs(kick - hi2_12)) / 2
let kick = (kick - lo2_12 + abs(kick + lo2_12)) / 2
meas tran hi1_13 MAX e1 FROM=715n TO=745n > /dev/null
meas tran lo1_13 MIN e1 FROM=715n TO=745n > /dev/null
let kick = (kick + hi1_13 + abs(kick - hi1_13)) / 2
let kick = (kick - lo1_13 + abs(kick + lo1_13)) / 2
meas tran hi2_13 MAX e2 FROM=715n TO=745n > /dev/null
meas tran lo2_13 MIN e2 FROM=715n TO=745n > /dev/null
let kick = (kick + hi2_13 + abs(kick - hi2_13)) / 2
let kick = (kick - lo2_13 + abs(kick + lo2_13)) / 2
meas tran hi1_14 MAX e1 FROM=767n TO=797n > /dev/null
meas tran lo1_14 MIN e1 FROM=767n TO=797n > /dev/null
let kick = (kick + hi1_14 + abs(kick - hi1_14)) / 2
let kick = (kick - lo1_14 + abs(kick + lo1_14)) / 2
meas tran hi2_14 MAX e2 FROM=767n TO=797n > /dev/null
meas tran lo2_14 MIN e2 FROM=767n TO=797n > /dev/null
let kick = (kick + hi2_14 + abs(kick - hi2_14)) / 2
let kick = (kick - lo2_14 + abs(kick + lo2_14)) / 2
meas tran hi1_15 MAX e1 FROM=819n TO=849n > /dev/null
meas tran lo1_15 MIN e1 FROM=819n TO=849n > /dev/null
let kick = (kick + hi1_15 + abs(kick - hi1_15)) / 2
let kick = (kick - lo1_15 + abs(kick + lo1_15)) / 2
meas tran hi2_15 MAX e2 FROM=819n TO=849n > /dev/null
meas tran lo2_15 MIN e2 FROM=819n TO=849n > /dev/null
let kick = (kick + hi2_15 + abs(kick - hi2_15)) / 2
let kick = (kick - lo2_15 + abs(kick + lo2_15)) / 2
meas tran sel_hi MAX e2 FROM=433n TO=454n > /dev/null
meas tran sel_lo MIN e2 FROM=433n TO=454n > /dev/null
let tap_kick_mv = 1e3 * kick
let tap_select_mv = 1e3 * (sel_hi - sel_lo + abs(sel_hi + sel_lo)) / 2
let tap1_dc_error_mv = 1e3 * (t1_rest - v(vddq)[0] / 3)
let tap2_dc_error_mv = 1e3 * (t2_rest - 2 * v(vddq)[0] / 3)


* FIGURES
* A decision is wrong when it differs from the expected one as valid rises or at the end of
* the high phase, when valid is not high by then, or when valid stays high after the
* clock falls.
let wrong = 0
let delay = 0
let settle = 0
let edge = 0
let wrong = wrong + (da0 lt $&half) + (db0 lt $&half) + (va0 lt $&half) + (vb0 gt $&half)
let delay = (delay + dv0 + abs(delay - dv0)) / 2
let err = abs(1e3 * gi0 - (20))
let settle = (settle + err + abs(settle - err)) / 2
let err = abs(te0 - t1_rest)
let edge = (edge + err + abs(edge - err)) / 2
let wrong = wrong + (da1 gt $&half) + (db1 gt $&half) + (va1 lt $&half) + (vb1 gt $&half)
let delay = (delay + dv1 + abs(delay - dv1)) / 2
let err = abs(1e3 * gi1 - (-1))
let settle = (settle + err + abs(settle - err)) / 2
let err = abs(te1 - t1_rest)
let edge = (edge + err + abs(edge - err)) / 2
let wrong = wrong + (da2 gt $&half) + (db2 gt $&half) + (va2 lt $&half) + (vb2 gt $&half)
let delay = (delay + dv2 + abs(delay - dv2)) / 2
let err = abs(1e3 * gi2 - (-20))
let settle = (settle + err + abs(settle - err)) / 2
let err = abs(te2 - t1_rest)
let edge = (edge + err + abs(edge - err)) / 2
let wrong = wrong + (da3 lt $&half) + (db3 lt $&half) + (va3 lt $&half) + (vb3 gt $&half)
let delay = (delay + dv3 + abs(delay - dv3)) / 2
let err = abs(1e3 * gi3 - (1))
let settle = (settle + err + abs(settle - err)) / 2
let err = abs(te3 - t1_rest)
let edge = (edge + err + abs(edge - err)) / 2
let wrong = wrong + (da4 gt $&half) + (db4 gt $&half) + (va4 lt $&half) + (vb4 gt $&half)
let delay = (delay + dv4 + abs(delay - dv4)) / 2
let err = abs(1e3 * gi4 - (-20))
let settle = (settle + err + abs(settle - err)) / 2
let err = abs(te4 - t1_rest)
let edge = (edge + err + abs(edge - err)) / 2
let wrong = wrong + (da5 lt $&half) + (db5 lt $&half) + (va5 lt $&half) + (vb5 gt $&half)
let delay = (delay + dv5 + abs(delay - dv5)) / 2
let err = abs(1e3 * gi5 - (1))
let settle = (settle + err + abs(settle - err)) / 2
let err = abs(te5 - t1_rest)
let edge = (edge + err + abs(edge - err)) / 2
let wrong = wrong + (da6 lt $&half) + (db6 lt $&half) + (va6 lt $&half) + (vb6 gt $&half)
let delay = (delay + dv6 + abs(delay - dv6)) / 2
let err = abs(1e3 * gi6 - (20))
let settle = (settle + err + abs(settle - err)) / 2
let err = abs(te6 - t1_rest)
let edge = (edge + err + abs(edge - err)) / 2
let wrong = wrong + (da7 gt $&half) + (db7 gt $&half) + (va7 lt $&half) + (vb7 gt $&half)
let delay = (delay + dv7 + abs(delay - dv7)) / 2
let err = abs(1e3 * gi7 - (-1))
let settle = (settle + err + abs(settle - err)) / 2
let err = abs(te7 - t1_rest)
let edge = (edge + err + abs(edge - err)) / 2
let wrong = wrong + (da8 lt $&half) + (db8 lt $&half) + (va8 lt $&half) + (vb8 gt $&half)
let delay = (delay + dv8 + abs(delay - dv8)) / 2
let err = abs(1e3 * gi8 - (20))
let settle = (settle + err + abs(settle - err)) / 2
let err = abs(te8 - t2_rest)
let edge = (edge + err + abs(edge - err)) / 2
let wrong = wrong + (da9 gt $&half) + (db9 gt $&half) + (va9 lt $&half) + (vb9 gt $&half)
let delay = (delay + dv9 + abs(delay - dv9)) / 2
let err = abs(1e3 * gi9 - (-1))
let settle = (settle + err + abs(settle - err)) / 2
let err = abs(te9 - t2_rest)
let edge = (edge + err + abs(edge - err)) / 2
let wrong = wrong + (da10 gt $&half) + (db10 gt $&half) + (va10 lt $&half) + (vb10 gt $&half)
let delay = (delay + dv10 + abs(delay - dv10)) / 2
let err = abs(1e3 * gi10 - (-20))
let settle = (settle + err + abs(settle - err)) / 2
let err = abs(te10 - t2_rest)
let edge = (edge + err + abs(edge - err)) / 2
let wrong = wrong + (da11 lt $&half) + (db11 lt $&half) + (va11 lt $&half) + (vb11 gt $&half)
let delay = (delay + dv11 + abs(delay - dv11)) / 2
let err = abs(1e3 * gi11 - (1))
let settle = (settle + err + abs(settle - err)) / 2
let err = abs(te11 - t2_rest)
let edge = (edge + err + abs(edge - err)) / 2
let wrong = wrong + (da12 gt $&half) + (db12 gt $&half) + (va12 lt $&half) + (vb12 gt $&half)
let delay = (delay + dv12 + abs(delay - dv12)) / 2
let err = abs(1e3 * gi12 - (-20))
let settle = (settle + err + abs(settle - err)) / 2
let err = abs(te12 - t2_rest)
let edge = (edge + err + abs(edge - err)) / 2
let wrong = wrong + (da13 lt $&half) + (db13 lt $&half) + (va13 lt $&half) + (vb13 gt $&half)
let delay = (delay + dv13 + abs(delay - dv13)) / 2
let err = abs(1e3 * gi13 - (1))
let settle = (settle + err + abs(settle - err)) / 2
let err = abs(te13 - t2_rest)
let edge = (edge + err + abs(edge - err)) / 2
let wrong = wrong + (da14 lt $&half) + (db14 lt $&half) + (va14 lt $&half) + (vb14 gt $&half)
let delay = (delay + dv14 + abs(delay - dv14)) / 2
let err = abs(1e3 * gi14 - (20))
let settle = (settle + err + abs(settle - err)) / 2
let err = abs(te14 - t2_rest)
let edge = (edge + err + abs(edge - err)) / 2
let wrong = wrong + (da15 gt $&half) + (db15 gt $&half) + (va15 lt $&half) + (vb15 gt $&half)
let delay = (delay + dv15 + abs(delay - dv15)) / 2
let err = abs(1e3 * gi15 - (-1))
let settle = (settle + err + abs(settle - err)) / 2
let err = abs(te15 - t2_rest)
let edge = (edge + err + abs(edge - err)) / 2

* FILTER KICK
* Common-mode lift of the filter nodes at the first edge.
meas tran ga_rest FIND v(xdut.ga) AT=39.9n > /dev/null
meas tran ga_max MAX v(xdut.ga) FROM=40n TO=45n > /dev/null
meas tran ga_min MIN v(xdut.ga) FROM=40n TO=45n > /dev/null
let filter_kick_mv = 1e3 * ((ga_max - ga_rest) + (ga_rest - ga_min) + abs((ga_max - ga_rest) - (ga_rest - ga_min))) / 2

* ENERGY
* From the comparator's own supply over whole clock periods.
let ivdd = -i(vddc)
meas tran qdd INTEG ivdd FROM=18n TO=850n > /dev/null
let decision_energy_fj = 1e15 * qdd * v(vddc)[0] / 16

let wrong_decisions = wrong
let valid_delay_ns = 1e9 * delay
let gate_settle_error_mv = settle
let tap_edge_error_mv = 1e3 * edge
echo "wrong_decisions = $&wrong_decisions"
echo "valid_delay_ns = $&valid_delay_ns"
echo "tap_kick_mv = $&tap_kick_mv"
echo "tap_select_mv = $&tap_select_mv"
echo "tap_edge_error_mv = $&tap_edge_error_mv"
echo "tap1_dc_error_mv = $&tap1_dc_error_mv"
echo "tap2_dc_error_mv = $&tap2_dc_error_mv"
echo "gate_settle_error_mv = $&gate_settle_error_mv"
echo "filter_kick_mv = $&filter_kick_mv"
echo "decision_energy_fj = $&decision_energy_fj"
rusage all
.endc

.end
