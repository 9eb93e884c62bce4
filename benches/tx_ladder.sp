Transmit tap ladder: tap errors and current under the calibration comparator

Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vddl vddl 0 {vddq}

XLADDER tap1 tap2 vddl 0 tx_ladder

* COMPARATOR LOAD
* The pad sits on the selected tap through 50 Ohm and the pad cell, and the comparator
* decides on each tap four times with the swap alternating.
Vpad pad_src 0 PWL(0 {vddq/3} 226n {vddq/3} 226.1n {2*vddq/3})
Rdrv pad_src pad 50
Xpad pad vddq 0 pad
Vck ck_src 0 PULSE({vdd} 0 40n 100p 100p 28n 52n)
Vsel sel_src 0 PWL(0 {vdd} 226n {vdd} 226.1n 0)
Vswap swap_src 0 PWL(0 {vdd} 70n {vdd} 70.1n 0 122n 0 122.1n {vdd} 174n {vdd} 174.1n 0 226n 0 226.1n {vdd} 278n {vdd} 278.1n 0 330n 0 330.1n {vdd} 382n {vdd} 382.1n 0)
XMPCL clock ck_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCL clock ck_src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_clock clock 0 20f $ wire estimate: from the logic
XMPSE select sel_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSE select sel_src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_select select 0 20f $ wire estimate: from the logic
XMPSW swap swap_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSW swap swap_src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_swap swap 0 20f $ wire estimate: from the logic
XDUT pad tap1 tap2 clock select swap decision valid vdd 0 cal_comparator
Cw_decision decision 0 20f $ wire estimate: to the logic
Cw_valid valid 0 20f $ wire estimate: to the logic
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.tran 20p 444n

.control
run
write nodes.raw
let e1 = 1e3 * (v(tap1) - v(vddl) / 3)
let e2 = 1e3 * (v(tap2) - 2 * v(vddl) / 3)

* CURRENT AND DC ERROR
* Before the first clock edge, with the comparator tracking tap1.
let iladder = -i(vddl)
meas tran idc AVG iladder FROM=20n TO=39n > /dev/null
meas tran tap1_dc_error_mv AVG e1 FROM=20n TO=39n > /dev/null
meas tran tap2_dc_error_mv AVG e2 FROM=20n TO=39n > /dev/null
let ladder_current_ua = 1e6 * idc

* ERROR AT EACH SAMPLE
* A tap counts at the clock edges that sample it, where the track switches open.
let worst1 = 0
let worst2 = 0
meas tran s0 FIND e1 AT=40n > /dev/null
let worst1 = (worst1 + abs(s0) + abs(worst1 - abs(s0))) / 2
meas tran s1 FIND e1 AT=92n > /dev/null
let worst1 = (worst1 + abs(s1) + abs(worst1 - abs(s1))) / 2
meas tran s2 FIND e1 AT=144n > /dev/null
let worst1 = (worst1 + abs(s2) + abs(worst1 - abs(s2))) / 2
meas tran s3 FIND e1 AT=196n > /dev/null
let worst1 = (worst1 + abs(s3) + abs(worst1 - abs(s3))) / 2
meas tran s4 FIND e2 AT=248n > /dev/null
let worst2 = (worst2 + abs(s4) + abs(worst2 - abs(s4))) / 2
meas tran s5 FIND e2 AT=300n > /dev/null
let worst2 = (worst2 + abs(s5) + abs(worst2 - abs(s5))) / 2
meas tran s6 FIND e2 AT=352n > /dev/null
let worst2 = (worst2 + abs(s6) + abs(worst2 - abs(s6))) / 2
meas tran s7 FIND e2 AT=404n > /dev/null
let worst2 = (worst2 + abs(s7) + abs(worst2 - abs(s7))) / 2

* PEAK
* The worst at any time: switch charge at the clock edges and the charge of the hold
* capacitor at a select change.
meas tran e1_max MAX e1 FROM=39n TO=444n > /dev/null
meas tran e1_min MIN e1 FROM=39n TO=444n > /dev/null
meas tran e2_max MAX e2 FROM=39n TO=444n > /dev/null
meas tran e2_min MIN e2 FROM=39n TO=444n > /dev/null
let tap1_peak_mv = (e1_max - e1_min + abs(e1_max + e1_min)) / 2
let tap2_peak_mv = (e2_max - e2_min + abs(e2_max + e2_min)) / 2
let tap1_error_mv = worst1
let tap2_error_mv = worst2
echo "tap1_error_mv = $&tap1_error_mv"
echo "tap2_error_mv = $&tap2_error_mv"
echo "tap1_dc_error_mv = $&tap1_dc_error_mv"
echo "tap2_dc_error_mv = $&tap2_dc_error_mv"
echo "tap1_peak_mv = $&tap1_peak_mv"
echo "tap2_peak_mv = $&tap2_peak_mv"
echo "ladder_current_ua = $&ladder_current_ua"
rusage all
.endc

.end
