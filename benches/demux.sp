PAM4 receive data path: slicers into the 1:2 demultiplexer

Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* PAD
* Random PAM4 in which every threshold is approached from above and from below at 5 mV on every
* phase (symbols 15 to 38), each time after a symbol on the other side of it, so these are the
* slowest decisions.
Vpad pad_src 0 PWL(
+ 0 {vddq} 2255p {vddq} 2305p {2*vddq/3} 2755p {2*vddq/3} 2805p {vddq/3} 3255p {vddq/3}
+ 3305p {vddq} 3755p {vddq} 3805p 0 4255p 0 4305p 0 4755p 0
+ 4805p 0 5255p 0 5305p {2*vddq/3} 5755p {2*vddq/3} 5805p 0 6255p 0
+ 6305p {vddq/3} 6755p {vddq/3} 6805p 0 7255p 0 7305p 0 7755p 0
+ 7805p {vddq/3} 8255p {vddq/3} 8305p {vddq} 8755p {vddq} 8805p {vddq/3} 9255p {vddq/3}
+ 9305p {vddq} 9755p {vddq} 9805p {5*vddq/6+0.005} 10255p {5*vddq/6+0.005} 10305p {vddq/2-0.005} 10755p {vddq/2-0.005}
+ 10805p {vddq/6-0.005} 11255p {vddq/6-0.005} 11305p {5*vddq/6-0.005} 11755p {5*vddq/6-0.005} 11805p {5*vddq/6-0.005} 12255p {5*vddq/6-0.005}
+ 12305p {vddq/2+0.005} 12755p {vddq/2+0.005} 12805p {vddq/6+0.005} 13255p {vddq/6+0.005} 13305p {vddq/2-0.005} 13755p {vddq/2-0.005}
+ 13805p {vddq/2-0.005} 14255p {vddq/2-0.005} 14305p {vddq/6-0.005} 14755p {vddq/6-0.005} 14805p {5*vddq/6+0.005} 15255p {5*vddq/6+0.005}
+ 15305p {vddq/2+0.005} 15755p {vddq/2+0.005} 15805p {vddq/2+0.005} 16255p {vddq/2+0.005} 16305p {vddq/6+0.005} 16755p {vddq/6+0.005}
+ 16805p {5*vddq/6-0.005} 17255p {5*vddq/6-0.005} 17305p {vddq/6-0.005} 17755p {vddq/6-0.005} 17805p {vddq/6-0.005} 18255p {vddq/6-0.005}
+ 18305p {5*vddq/6+0.005} 18755p {5*vddq/6+0.005} 18805p {vddq/2-0.005} 19255p {vddq/2-0.005} 19305p {vddq/6+0.005} 19755p {vddq/6+0.005}
+ 19805p {vddq/6+0.005} 20255p {vddq/6+0.005} 20305p {5*vddq/6-0.005} 20755p {5*vddq/6-0.005} 20805p {vddq/2+0.005} 21255p {vddq/2+0.005}
+ 21305p {5*vddq/6+0.005} 21755p {5*vddq/6+0.005} 21805p 0 22255p 0 22305p {vddq} 22755p {vddq}
+ 22805p 0 23255p 0 23305p 0 23755p 0 23805p {vddq/3} 24255p {vddq/3}
+ 24305p 0 24755p 0 24805p {vddq} 25255p {vddq} 25305p 0 25755p 0
+ 25805p {vddq/3} 26255p {vddq/3} 26305p 0 26755p 0 26805p {vddq/3} 27255p {vddq/3}
+ 27305p {2*vddq/3} 27755p {2*vddq/3} 27805p {vddq} 28255p {vddq} 28305p {vddq/3} 28755p {vddq/3}
+ 28805p 0 29255p 0
+ )
Rpad pad_src pad 50
Xpad_d pad vddq 0 pad $ the receive pad cell, which sits on this node in the lane
Cw_pad pad 0 15f $ wire estimate: slicer input bus, about 80 um past twelve slicers

* FOUR PHASES
* Each 500 MHz source is inverted by a kit stage, so the sources run low while their phase is high.
* The phases start as the IQ divider holds them in reset: ph0 and ph90 low, ph180 and ph270 high.
Vph0 ph0_src 0 PULSE({vdd} 0 2n 50p 50p 0.95n 2n)
Vph90 ph90_src 0 PULSE({vdd} 0 2.5n 50p 50p 0.95n 2n)
Vph180 ph180_src 0 PULSE(0 {vdd} 2n 50p 50p 0.95n 2n)
Vph270 ph270_src 0 PULSE(0 {vdd} 2.5n 50p 50p 0.95n 2n)
XMPPH0 ph0 ph0_src vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNPH0 ph0 ph0_src 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_ph0 ph0 0 15f $ wire estimate
XMPPH90 ph90 ph90_src vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNPH90 ph90 ph90_src 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_ph90 ph90 0 15f $ wire estimate
XMPPH180 ph180 ph180_src vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNPH180 ph180 ph180_src 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_ph180 ph180 0 15f $ wire estimate
XMPPH270 ph270 ph270_src vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNPH270 ph270 ph270_src 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_ph270 ph270 0 15f $ wire estimate

* RESET
* Falls at 8.3 ns, while ph180 is low, so the demux leaves reset on the ph180 edge at 9 ns and
* the ph270 edge at 9.5 ns starts ck250.
Vrst rst_src 0 PWL(0 0 8.275n 0 8.325n {vdd})
XMPRST rst rst_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNRST rst rst_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the IQ divider's reset pin and the wire to it, as in the lane
XMPRIQ rst_iq rst vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRIQ rst_iq rst 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCIQ 0 rst 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_rst rst 0 8f $ wire estimate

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

XDEMUX s0l s0m s0h s1l s1m s1h s2l s2m s2h s3l s3m s3h ph0 ph90 ph180 ph270 rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 ck250 vdd 0 demux

* RTL INPUTS
* A 2/1 um inverter is about 5 fF of gate.
XMPL0 r0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL0 r0 d0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d0 d0 0 10f $ wire estimate
XMPL1 r1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL1 r1 d1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d1 d1 0 10f $ wire estimate
XMPL2 r2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL2 r2 d2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d2 d2 0 10f $ wire estimate
XMPL3 r3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL3 r3 d3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d3 d3 0 10f $ wire estimate
XMPL4 r4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL4 r4 d4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d4 d4 0 10f $ wire estimate
XMPL5 r5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL5 r5 d5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d5 d5 0 10f $ wire estimate
XMPL6 r6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL6 r6 d6 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d6 d6 0 10f $ wire estimate
XMPL7 r7 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL7 r7 d7 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d7 d7 0 10f $ wire estimate
XMPL8 r8 d8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL8 r8 d8 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d8 d8 0 10f $ wire estimate
XMPL9 r9 d9 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL9 r9 d9 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d9 d9 0 10f $ wire estimate
XMPL10 r10 d10 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL10 r10 d10 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d10 d10 0 10f $ wire estimate
XMPL11 r11 d11 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL11 r11 d11 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d11 d11 0 10f $ wire estimate
XMPL12 r12 d12 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL12 r12 d12 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d12 d12 0 10f $ wire estimate
XMPL13 r13 d13 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL13 r13 d13 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d13 d13 0 10f $ wire estimate
XMPL14 r14 d14 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL14 r14 d14 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d14 d14 0 10f $ wire estimate
XMPL15 r15 d15 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL15 r15 d15 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d15 d15 0 10f $ wire estimate
XMPL16 r16 d16 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL16 r16 d16 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d16 d16 0 10f $ wire estimate
XMPL17 r17 d17 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL17 r17 d17 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d17 d17 0 10f $ wire estimate
XMPL18 r18 d18 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL18 r18 d18 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d18 d18 0 10f $ wire estimate
XMPL19 r19 d19 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL19 r19 d19 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d19 d19 0 10f $ wire estimate
XMPL20 r20 d20 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL20 r20 d20 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d20 d20 0 10f $ wire estimate
XMPL21 r21 d21 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL21 r21 d21 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d21 d21 0 10f $ wire estimate
XMPL22 r22 d22 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL22 r22 d22 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d22 d22 0 10f $ wire estimate
XMPL23 r23 d23 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL23 r23 d23 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d23 d23 0 10f $ wire estimate
XMPLCK rck ck250 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNLCK rck ck250 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_ck250 ck250 0 20f $ wire estimate

.tran 5p 32.5n

.control
run
write nodes.raw
let half = v(vdd)[0] / 2

* SETUP AND HOLD AT THE CAPTURE
* Every toggle of a slicer output is timed against the capture edges before and after it.
* Every measure is preset to unset and checked, because a failed measure keeps its last value.
* A group's figures are printed only if none of its measures failed.
let unset = -9
let setup = 1
let hold = 1
let slowest = 0
let toggles = 0
let capture_failed = 0
let n = 3
while n le 12
  let tnom = 2n + 2n * n
  let tfrom = tnom - 0.2n
  let tdec = unset
  let tcap = unset
  let tprev = unset
  meas tran tdec WHEN v(ph0)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tfrom = tdec + 0.5n
  meas tran tcap WHEN v(ph180)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tfrom = tdec - 1.5n
  meas tran tprev WHEN v(ph180)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let capture_failed = capture_failed + (tdec eq unset) + (tcap eq unset) + (tprev eq unset)
  let tto = tdec + 1.5n
  foreach t l m h
    let qa = unset
    let qz = unset
    meas tran qa FIND v(s0$t) AT=$&tdec > /dev/null
    meas tran qz FIND v(s0$t) AT=$&tto > /dev/null
    let capture_failed = capture_failed + (qa eq unset) + (qz eq unset)
    if (qa gt half) ne (qz gt half)
      let tq = unset
      meas tran tq WHEN v(s0$t)=$&half CROSS=1 FROM=$&tdec TO=$&tto > /dev/null
      let capture_failed = capture_failed + (tq eq unset)
      let toggles = toggles + 1
      let setup = (setup + tcap - tq - abs(setup - tcap + tq)) / 2
      let hold = (hold + tq - tprev - abs(hold - tq + tprev)) / 2
      let slowest = (slowest + tq - tdec + abs(slowest - tq + tdec)) / 2
    end
  end
  let n = n + 1
end
let n = 3
while n le 12
  let tnom = 2.5n + 2n * n
  let tfrom = tnom - 0.2n
  let tdec = unset
  let tcap = unset
  let tprev = unset
  meas tran tdec WHEN v(ph90)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tfrom = tdec + 0.5n
  meas tran tcap WHEN v(ph270)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tfrom = tdec - 1.5n
  meas tran tprev WHEN v(ph270)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let capture_failed = capture_failed + (tdec eq unset) + (tcap eq unset) + (tprev eq unset)
  let tto = tdec + 1.5n
  foreach t l m h
    let qa = unset
    let qz = unset
    meas tran qa FIND v(s1$t) AT=$&tdec > /dev/null
    meas tran qz FIND v(s1$t) AT=$&tto > /dev/null
    let capture_failed = capture_failed + (qa eq unset) + (qz eq unset)
    if (qa gt half) ne (qz gt half)
      let tq = unset
      meas tran tq WHEN v(s1$t)=$&half CROSS=1 FROM=$&tdec TO=$&tto > /dev/null
      let capture_failed = capture_failed + (tq eq unset)
      let toggles = toggles + 1
      let setup = (setup + tcap - tq - abs(setup - tcap + tq)) / 2
      let hold = (hold + tq - tprev - abs(hold - tq + tprev)) / 2
      let slowest = (slowest + tq - tdec + abs(slowest - tq + tdec)) / 2
    end
  end
  let n = n + 1
end
let n = 3
while n le 12
  let tnom = 3n + 2n * n
  let tfrom = tnom - 0.2n
  let tdec = unset
  let tcap = unset
  let tprev = unset
  meas tran tdec WHEN v(ph180)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tfrom = tdec + 0.5n
  meas tran tcap WHEN v(ph0)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tfrom = tdec - 1.5n
  meas tran tprev WHEN v(ph0)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let capture_failed = capture_failed + (tdec eq unset) + (tcap eq unset) + (tprev eq unset)
  let tto = tdec + 1.5n
  foreach t l m h
    let qa = unset
    let qz = unset
    meas tran qa FIND v(s2$t) AT=$&tdec > /dev/null
    meas tran qz FIND v(s2$t) AT=$&tto > /dev/null
    let capture_failed = capture_failed + (qa eq unset) + (qz eq unset)
    if (qa gt half) ne (qz gt half)
      let tq = unset
      meas tran tq WHEN v(s2$t)=$&half CROSS=1 FROM=$&tdec TO=$&tto > /dev/null
      let capture_failed = capture_failed + (tq eq unset)
      let toggles = toggles + 1
      let setup = (setup + tcap - tq - abs(setup - tcap + tq)) / 2
      let hold = (hold + tq - tprev - abs(hold - tq + tprev)) / 2
      let slowest = (slowest + tq - tdec + abs(slowest - tq + tdec)) / 2
    end
  end
  let n = n + 1
end
let n = 3
while n le 12
  let tnom = 3.5n + 2n * n
  let tfrom = tnom - 0.2n
  let tdec = unset
  let tcap = unset
  let tprev = unset
  meas tran tdec WHEN v(ph270)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tfrom = tdec + 0.5n
  meas tran tcap WHEN v(ph90)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tfrom = tdec - 1.5n
  meas tran tprev WHEN v(ph90)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let capture_failed = capture_failed + (tdec eq unset) + (tcap eq unset) + (tprev eq unset)
  let tto = tdec + 1.5n
  foreach t l m h
    let qa = unset
    let qz = unset
    meas tran qa FIND v(s3$t) AT=$&tdec > /dev/null
    meas tran qz FIND v(s3$t) AT=$&tto > /dev/null
    let capture_failed = capture_failed + (qa eq unset) + (qz eq unset)
    if (qa gt half) ne (qz gt half)
      let tq = unset
      meas tran tq WHEN v(s3$t)=$&half CROSS=1 FROM=$&tdec TO=$&tto > /dev/null
      let capture_failed = capture_failed + (tq eq unset)
      let toggles = toggles + 1
      let setup = (setup + tcap - tq - abs(setup - tcap + tq)) / 2
      let hold = (hold + tq - tprev - abs(hold - tq + tprev)) / 2
      let slowest = (slowest + tq - tdec + abs(slowest - tq + tdec)) / 2
    end
  end
  let n = n + 1
end
let setup_margin_ps = 1e12 * setup
let hold_margin_ps = 1e12 * hold
let decision_max_ps = 1e12 * slowest
if capture_failed eq 0
  echo "setup_margin_ps = $&setup_margin_ps"
  echo "hold_margin_ps = $&hold_margin_ps"
  echo "decision_max_ps = $&decision_max_ps"
  echo "capture_toggles = $&toggles"
else
  echo "# error: $&capture_failed capture measures failed, so the capture figures are not printed"
end

* WORDS AT THE FALLING EDGE OF CK250
compose expected values 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 1 0 0 0 0 0 0 0 0 1 0 0 1 1 1 1 0 0 1 1 1 1 1 1 1 0 0 0 0 0 1 1 0 1 1 0 1 1 0 1 0 0 1 0 0 1 0 0 0 0 0 1 1 1 1 1 0 1 1 0 1 0 0 1 1 0 0 0 0 0 0 0 1 1 1 1 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 1 1 0 0 0 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 1 0 0 0 1 0 0 0 0 0 1 0 0 1 1 0
* cases: 1 and 2 the low threshold from above and from below, 3 and 4 the middle, 5 and 6 the high
compose cases values 0 0 0 0 0 0 0 0 0 0 0 0 5 4 2 6 6 3 1 4 4 2 5 3 3 1 6 2 2 5 4 1 1 6 3 5 0 0 0 0 0 0 0 0 0 0 0 0
let errors = 0
let compared = 0
let symbol_errors = vector(48) * 0
let tcq_max = 0
let tcq_min = 1
let word_failed = 0
let w = 0
while w lt 6
  let tfrom = 9.2n + 4n * w
  let trise = unset
  let tfall = unset
  meas tran trise WHEN v(ck250)=$&half RISE=1 FROM=$&tfrom > /dev/null
  meas tran tfall WHEN v(ck250)=$&half FALL=1 FROM=$&trise > /dev/null
  let word_failed = word_failed + (trise eq unset) + (tfall eq unset)
  let tto = trise + 1.5n
  let i = 0
  foreach d d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
    let dv = unset
    meas tran dv FIND v($d) AT=$&tfall > /dev/null
    let word_failed = word_failed + (dv eq unset)
    let bit = dv gt half
    let idx = 24 * w + i
    let errors = errors + (bit ne expected[idx])
    let symbol = 8 * w + floor(i / 3)
    let symbol_errors[symbol] = symbol_errors[symbol] + (bit ne expected[idx])
    let compared = compared + 1
    let da = unset
    let dz = unset
    meas tran da FIND v($d) AT=$&trise > /dev/null
    meas tran dz FIND v($d) AT=$&tto > /dev/null
    let word_failed = word_failed + (da eq unset) + (dz eq unset)
    if (da gt half) ne (dz gt half)
      let tq = unset
      meas tran tq WHEN v($d)=$&half CROSS=LAST FROM=$&trise TO=$&tto > /dev/null
      let word_failed = word_failed + (tq eq unset)
      let tcq_max = (tcq_max + tq - trise + abs(tcq_max - tq + trise)) / 2
      let tcq_min = (tcq_min + tq - trise - abs(tcq_min - tq + trise)) / 2
    end
    let i = i + 1
  end
  let w = w + 1
end
let tph270 = unset
let tck250 = unset
meas tran tph270 WHEN v(ph270)=$&half RISE=1 FROM=9.2n > /dev/null
meas tran tck250 WHEN v(ck250)=$&half RISE=1 FROM=9.2n > /dev/null
let word_failed = word_failed + (tph270 eq unset) + (tck250 eq unset)
let ck250_delay_ps = 1e12 * (tck250 - tph270)
let word_tcq_max_ps = 1e12 * tcq_max
let word_tcq_min_ps = 1e12 * tcq_min
let valid_before_fall_ps = 1e12 * (tfall - trise - tcq_max)
let valid_after_fall_ps = 1e12 * (trise + 4n + tcq_min - tfall)
if word_failed eq 0
  echo "ck250_delay_ps = $&ck250_delay_ps"
  echo "word_tcq_max_ps = $&word_tcq_max_ps"
  echo "word_tcq_min_ps = $&word_tcq_min_ps"
  echo "valid_before_fall_ps = $&valid_before_fall_ps"
  echo "valid_after_fall_ps = $&valid_after_fall_ps"
  echo "bits_compared = $&compared"
  echo "pattern_errors = $&errors"
else
  echo "# error: $&word_failed word measures failed, so the word and threshold figures are not printed"
end

* THRESHOLD CASES
* Each symbol 5 mV from a threshold is named with its phase if any of its bits is wrong.
if word_failed eq 0
  let cases_in_error = 0
  let cases_compared = 0
  let symbol = 0
  while symbol lt 48
    if cases[symbol] gt 0
      let cases_compared = cases_compared + 1
      if symbol_errors[symbol] gt 0
        let cases_in_error = cases_in_error + 1
        let phase = 90 * (symbol - 4 * floor(symbol / 4))
        let slot = symbol + 3
        if cases[symbol] eq 1
          echo "# error: symbol $&slot on phase $&phase, low threshold from above"
        end
        if cases[symbol] eq 2
          echo "# error: symbol $&slot on phase $&phase, low threshold from below"
        end
        if cases[symbol] eq 3
          echo "# error: symbol $&slot on phase $&phase, middle threshold from above"
        end
        if cases[symbol] eq 4
          echo "# error: symbol $&slot on phase $&phase, middle threshold from below"
        end
        if cases[symbol] eq 5
          echo "# error: symbol $&slot on phase $&phase, high threshold from above"
        end
        if cases[symbol] eq 6
          echo "# error: symbol $&slot on phase $&phase, high threshold from below"
        end
      end
    end
    let symbol = symbol + 1
  end
  echo "threshold_cases = $&cases_compared"
  echo "threshold_case_errors = $&cases_in_error"
end

* KICK AT THE SLICER INPUT
* The pad against its source from 100 ps before to 100 ps after the clock edge of every compared
* decision. The source is flat over that span and the pad has settled from its last step.
let kick = v(pad) - v(pad_src)
let kick_high = -1
let kick_low = 1
let kick_failed = 0
foreach p 0 90 180 270
  let n = 0
  while n lt 12
    let tfrom = 3.8n + $p * 0.5n / 90 + 2n * n
    let tclock = unset
    let khigh = unset
    let klow = unset
    meas tran tclock WHEN v(ph$p)=$&half RISE=1 FROM=$&tfrom > /dev/null
    let ta = tclock - 0.1n
    let tb = tclock + 0.1n
    meas tran khigh MAX kick FROM=$&ta TO=$&tb > /dev/null
    meas tran klow MIN kick FROM=$&ta TO=$&tb > /dev/null
    let kick_failed = kick_failed + (tclock eq unset) + (khigh eq unset) + (klow eq unset)
    let kick_high = (kick_high + khigh + abs(kick_high - khigh)) / 2
    let kick_low = (kick_low + klow - abs(kick_low - klow)) / 2
    let n = n + 1
  end
end
let kick_high_mv = 1e3 * kick_high
let kick_low_mv = 1e3 * kick_low
if kick_failed eq 0
  echo "kick_high_mv = $&kick_high_mv"
  echo "kick_low_mv = $&kick_low_mv"
else
  echo "# error: $&kick_failed kick measures failed, so the kick figures are not printed"
end

* HOLD DROOP ON THE WORD LATCHES
* Each latch node is read 800 ps after ck250 rises, once the latch has closed, and again
* just before the next rise. Nothing drives it in between. The last word ends after the run.
let droop = 0
let droop_failed = 0
let w = 1
while w lt 5
  let tfrom = 9.2n + 4n * w
  let trise = unset
  meas tran trise WHEN v(ck250)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let droop_failed = droop_failed + (trise eq unset)
  let tclosed = trise + 0.8n
  let tnext = trise + 3.95n
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
    let va = unset
    let vz = unset
    meas tran va FIND v(xdemux.w$n) AT=$&tclosed > /dev/null
    meas tran vz FIND v(xdemux.w$n) AT=$&tnext > /dev/null
    let droop_failed = droop_failed + (va eq unset) + (vz eq unset)
    let step = abs(va - vz)
    let droop = (droop + step + abs(droop - step)) / 2
  end
  let w = w + 1
end
let word_droop_mv = 1e3 * droop
if droop_failed eq 0
  echo "word_droop_mv = $&word_droop_mv"
else
  echo "# error: $&droop_failed droop measures failed, so the droop figure is not printed"
end
let measures_failed = capture_failed + word_failed + kick_failed + droop_failed
echo "measures_failed = $&measures_failed"
rusage all
.endc

.end
