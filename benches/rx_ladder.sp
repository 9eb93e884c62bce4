Receive reference ladder under four clocked slicers per tap

Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* RANDOM PAM4 ON THE PAD
Vpad pad_src 0 PWL(
+ 0 {2*vddq/3} 2255p {2*vddq/3} 2305p {vddq/3} 2755p {vddq/3} 2805p {vddq} 3255p {vddq}
+ 3305p 0 3755p 0 3805p 0 4255p 0 4305p 0 4755p 0
+ 4805p {2*vddq/3} 5255p {2*vddq/3} 5305p 0 5755p 0 5805p {vddq/3} 6255p {vddq/3}
+ 6305p 0 6755p 0 6805p 0 7255p 0 7305p {vddq} 7755p {vddq}
+ 7805p {vddq} 8255p {vddq} 8305p 0 8755p 0 8805p {vddq/3} 9255p {vddq/3}
+ 9305p 0 9755p 0 9805p {vddq} 10255p {vddq} 10305p 0 10755p 0
+ 10805p 0 11255p 0 11305p {vddq/3} 11755p {vddq/3} 11805p 0 12255p 0
+ 12305p {vddq} 12755p {vddq} 12805p 0 13255p 0 13305p {vddq/3} 13755p {vddq/3}
+ 13805p 0 14255p 0 14305p {vddq/3} 14755p {vddq/3} 14805p {2*vddq/3} 15255p {2*vddq/3}
+ 15305p {vddq} 15755p {vddq} 15805p {vddq/3} 16255p {vddq/3} 16305p 0 16755p 0
+ 16805p {2*vddq/3} 17255p {2*vddq/3} 17305p {vddq/3} 17755p {vddq/3} 17805p 0 18255p 0
+ 18305p {vddq/3} 18755p {vddq/3} 18805p {2*vddq/3} 19255p {2*vddq/3} 19305p 0 19755p 0
+ 19805p 0 20255p 0 20305p 0 20755p 0 20805p {vddq/3} 21255p {vddq/3}
+ 21305p {vddq} 21755p {vddq} 21805p {vddq} 22255p {vddq} 22305p {2*vddq/3} 22755p {2*vddq/3}
+ 22805p {vddq} 23255p {vddq} 23305p {vddq} 23755p {vddq} 23805p {2*vddq/3} 24255p {2*vddq/3}
+ 24305p {2*vddq/3} 24755p {2*vddq/3} 24805p {vddq/3} 25255p {vddq/3} 25305p {vddq/3} 25755p {vddq/3}
+ 25805p {vddq/3} 26255p {vddq/3} 26305p 0 26755p 0 26805p {2*vddq/3} 27255p {2*vddq/3}
+ 27305p {vddq} 27755p {vddq} 27805p {2*vddq/3} 28255p {2*vddq/3} 28305p {vddq} 28755p {vddq}
+ 28805p {2*vddq/3} 29255p {2*vddq/3} 29305p 0 29755p 0 29805p 0 30255p 0
+ 30305p {vddq} 30755p {vddq} 30805p {vddq/3} 31255p {vddq/3} 31305p {2*vddq/3} 31755p {2*vddq/3}
+ 31805p {vddq/3} 32255p {vddq/3} 32305p {vddq} 32755p {vddq} 32805p {vddq} 33255p {vddq}
+ 33305p 0
+ )
Rpad pad_src pad 50
Xpad_d pad vddq 0 pad $ the receive pad cell, which sits on this node in the lane
Cw_pad pad 0 15f $ wire estimate: slicer input bus, about 80 um past twelve slicers

* FOUR PHASES
* Each 500 MHz source is inverted by a kit stage, so the sources run low while their phase is high.
Vph0 ph0_src 0 PULSE({vdd} 0 2n 50p 50p 0.95n 2n)
Vph90 ph90_src 0 PULSE({vdd} 0 2.5n 50p 50p 0.95n 2n)
Vph180 ph180_src 0 PULSE({vdd} 0 1n 50p 50p 0.95n 2n)
Vph270 ph270_src 0 PULSE({vdd} 0 1.5n 50p 50p 0.95n 2n)
XMPPH0 ph0 ph0_src vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNPH0 ph0 ph0_src 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_ph0 ph0 0 15f $ wire estimate
XMPPH90 ph90 ph90_src vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNPH90 ph90 ph90_src 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_ph90 ph90 0 15f $ wire estimate
XMPPH180 ph180 ph180_src vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNPH180 ph180 ph180_src 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_ph180 ph180 0 15f $ wire estimate
XMPPH270 ph270 ph270_src vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNPH270 ph270 ph270_src 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_ph270 ph270 0 15f $ wire estimate

XLADDER vref1 vref3 vref5 vddq 0 rx_ladder

* SLICERS
XS0l pad vref1 ph0 s0l sb0l vdd 0 strongarm
XS0m pad vref3 ph0 s0m sb0m vdd 0 strongarm
XS0h pad vref5 ph0 s0h sb0h vdd 0 strongarm
XS1l pad vref1 ph90 s1l sb1l vdd 0 strongarm
XS1m pad vref3 ph90 s1m sb1m vdd 0 strongarm
XS1h pad vref5 ph90 s1h sb1h vdd 0 strongarm
XS2l pad vref1 ph180 s2l sb2l vdd 0 strongarm
XS2m pad vref3 ph180 s2m sb2m vdd 0 strongarm
XS2h pad vref5 ph180 s2h sb2h vdd 0 strongarm
XS3l pad vref1 ph270 s3l sb3l vdd 0 strongarm
XS3m pad vref3 ph270 s3m sb3m vdd 0 strongarm
XS3h pad vref5 ph270 s3h sb3h vdd 0 strongarm
Cw_s0l s0l 0 10f $ wire estimate
Cw_s0m s0m 0 10f $ wire estimate
Cw_s0h s0h 0 10f $ wire estimate
Cw_s1l s1l 0 10f $ wire estimate
Cw_s1m s1m 0 10f $ wire estimate
Cw_s1h s1h 0 10f $ wire estimate
Cw_s2l s2l 0 10f $ wire estimate
Cw_s2m s2m 0 10f $ wire estimate
Cw_s2h s2h 0 10f $ wire estimate
Cw_s3l s3l 0 10f $ wire estimate
Cw_s3m s3m 0 10f $ wire estimate
Cw_s3h s3h 0 10f $ wire estimate

* The SR latches have two stable states, so each output starts low rather than midway.
.ic v(s0l)=0 v(s0m)=0 v(s0h)=0 v(s1l)=0 v(s1m)=0 v(s1h)=0 v(s2l)=0 v(s2m)=0 v(s2h)=0 v(s3l)=0 v(s3m)=0 v(s3h)=0

.tran 5p 34n

.control
run
write nodes.raw
let iladder = -i(vddq)
let e1 = 1e3 * (v(vref1) - v(vddq) / 6)
let e3 = 1e3 * (v(vref3) - v(vddq) / 2)
let e5 = 1e3 * (v(vref5) - 5 * v(vddq) / 6)
meas tran idc AVG iladder FROM=20n TO=33.5n > /dev/null
let iladder_ua = 1e6 * idc
let pladder_uw = iladder_ua * v(vddq)[0]
meas tran e1_avg AVG e1 FROM=20n TO=33.5n > /dev/null
meas tran e1_max MAX e1 FROM=20n TO=33.5n > /dev/null
meas tran e1_min MIN e1 FROM=20n TO=33.5n > /dev/null
meas tran vref1_v AVG v(vref1) FROM=20n TO=33.5n > /dev/null
meas tran e3_avg AVG e3 FROM=20n TO=33.5n > /dev/null
meas tran e3_max MAX e3 FROM=20n TO=33.5n > /dev/null
meas tran e3_min MIN e3 FROM=20n TO=33.5n > /dev/null
meas tran vref3_v AVG v(vref3) FROM=20n TO=33.5n > /dev/null
meas tran e5_avg AVG e5 FROM=20n TO=33.5n > /dev/null
meas tran e5_max MAX e5 FROM=20n TO=33.5n > /dev/null
meas tran e5_min MIN e5 FROM=20n TO=33.5n > /dev/null
meas tran vref5_v AVG v(vref5) FROM=20n TO=33.5n > /dev/null

* ERROR AT EVERY SAMPLING EDGE
let worst1 = 0
let worst3 = 0
let worst5 = 0
let tedge = 20n
let half = v(vdd)[0] / 2
while tedge lt 33n
  meas tran x FIND e1 AT=$&tedge > /dev/null
  let worst1 = (worst1 + abs(x) + abs(worst1 - abs(x))) / 2
  meas tran x FIND e3 AT=$&tedge > /dev/null
  let worst3 = (worst3 + abs(x) + abs(worst3 - abs(x))) / 2
  meas tran x FIND e5 AT=$&tedge > /dev/null
  let worst5 = (worst5 + abs(x) + abs(worst5 - abs(x))) / 2
  let tedge = tedge + 0.5n
end
let vref1_peak_mv = (e1_max - e1_min + abs(e1_max + e1_min)) / 2
echo "vref1_v = $&vref1_v"
echo "vref1_dc_err_mv = $&e1_avg"
echo "vref1_err_mv = $&worst1"
echo "vref1_peak_mv = $&vref1_peak_mv"
let vref3_peak_mv = (e3_max - e3_min + abs(e3_max + e3_min)) / 2
echo "vref3_v = $&vref3_v"
echo "vref3_dc_err_mv = $&e3_avg"
echo "vref3_err_mv = $&worst3"
echo "vref3_peak_mv = $&vref3_peak_mv"
let vref5_peak_mv = (e5_max - e5_min + abs(e5_max + e5_min)) / 2
echo "vref5_v = $&vref5_v"
echo "vref5_dc_err_mv = $&e5_avg"
echo "vref5_err_mv = $&worst5"
echo "vref5_peak_mv = $&vref5_peak_mv"
echo "iladder_ua = $&iladder_ua"
echo "pladder_uw = $&pladder_uw"
rusage time
.endc

.end
