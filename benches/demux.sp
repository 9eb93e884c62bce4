PAM4 receive data path: slicers into the 1:2 demultiplexer

Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* PAD
* Random PAM4 with some symbols 5 mV from a threshold, the slowest decisions.
* Only the high threshold is approached from below: the kick of three slicers on the
* 50 Ohm pad shifts the low and middle thresholds down by more than 5 mV.
Vpad pad_src 0 PWL(
+ 0 {vddq} 2255p {vddq} 2305p {vddq} 2755p {vddq} 2805p {vddq} 3255p {vddq}
+ 3305p {vddq/3} 3755p {vddq/3} 3805p {vddq/3} 4255p {vddq/3} 4305p {vddq} 4755p {vddq}
+ 4805p {vddq/3} 5255p {vddq/3} 5305p 0 5755p 0 5805p {vddq} 6255p {vddq}
+ 6305p {2*vddq/3} 6755p {2*vddq/3} 6805p {vddq/3} 7255p {vddq/3} 7305p 0 7755p 0
+ 7805p 0 8255p 0 8305p {vddq} 8755p {vddq} 8805p {vddq} 9255p {vddq}
+ 9305p {vddq/3} 9755p {vddq/3} 9805p 0 10255p 0 10305p 0 10755p 0
+ 10805p 0 11255p 0 11305p 0 11755p 0 11805p {vddq/3} 12255p {vddq/3}
+ 12305p {vddq/3} 12755p {vddq/3} 12805p 0 13255p 0 13305p {vddq} 13755p {vddq}
+ 13805p {2*vddq/3} 14255p {2*vddq/3} 14305p {5*vddq/6+0.005} 14755p {5*vddq/6+0.005} 14805p {vddq} 15255p {vddq}
+ 15305p {vddq/3} 15755p {vddq/3} 15805p {2*vddq/3} 16255p {2*vddq/3} 16305p {vddq} 16755p {vddq}
+ 16805p {5*vddq/6-0.005} 17255p {5*vddq/6-0.005} 17305p 0 17755p 0 17805p 0 18255p 0
+ 18305p {2*vddq/3} 18755p {2*vddq/3} 18805p {vddq} 19255p {vddq} 19305p {5*vddq/6+0.005} 19755p {5*vddq/6+0.005}
+ 19805p {vddq/2+0.005} 20255p {vddq/2+0.005} 20305p 0 20755p 0 20805p {vddq/3} 21255p {vddq/3}
+ 21305p {vddq} 21755p {vddq} 21805p 0 22255p 0 22305p {vddq/6+0.005} 22755p {vddq/6+0.005}
+ 22805p 0 23255p 0 23305p {5*vddq/6-0.005} 23755p {5*vddq/6-0.005} 23805p 0 24255p 0
+ 24305p {2*vddq/3} 24755p {2*vddq/3} 24805p {vddq/2+0.005} 25255p {vddq/2+0.005} 25305p {vddq} 25755p {vddq}
+ 25805p {vddq/6+0.005} 26255p {vddq/6+0.005} 26305p 0 26755p 0 26805p {5*vddq/6+0.005} 27255p {5*vddq/6+0.005}
+ 27305p {5*vddq/6-0.005} 27755p {5*vddq/6-0.005} 27805p 0 28255p 0 28305p {vddq} 28755p {vddq}
+ 28805p {vddq} 29255p {vddq} 29305p {vddq}
+ )
Rpad pad_src pad 50
Cw_pad pad 0 50f $ wire estimate

* FOUR PHASES
* Each 500 MHz source is inverted by a kit stage, so the sources run low while their phase is high.
Vph0 ph0_src 0 PULSE({vdd} 0 2n 50p 50p 0.95n 2n)
Vph90 ph90_src 0 PULSE({vdd} 0 2.5n 50p 50p 0.95n 2n)
Vph180 ph180_src 0 PULSE({vdd} 0 1n 50p 50p 0.95n 2n)
Vph270 ph270_src 0 PULSE({vdd} 0 1.5n 50p 50p 0.95n 2n)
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
* Falls 700 ps before the ph270 edge at 9.5 ns, which starts ck250.
Vrst rst_src 0 PWL(0 0 8.775n 0 8.825n {vdd})
XMPRST rst rst_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNRST rst rst_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
let setup = 1
let hold = 1
let slowest = 0
let toggles = 0
let n = 3
while n le 12
  let tnom = 2n + 2n * n
  let tfrom = tnom - 0.2n
  meas tran tdec WHEN v(ph0)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tfrom = tdec + 0.5n
  meas tran tcap WHEN v(ph180)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tfrom = tdec - 1.5n
  meas tran tprev WHEN v(ph180)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tto = tdec + 1.5n
  foreach t l m h
    meas tran qa FIND v(s0$t) AT=$&tdec > /dev/null
    meas tran qz FIND v(s0$t) AT=$&tto > /dev/null
    if (qa gt half) ne (qz gt half)
      meas tran tq WHEN v(s0$t)=$&half CROSS=1 FROM=$&tdec TO=$&tto > /dev/null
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
  meas tran tdec WHEN v(ph90)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tfrom = tdec + 0.5n
  meas tran tcap WHEN v(ph270)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tfrom = tdec - 1.5n
  meas tran tprev WHEN v(ph270)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tto = tdec + 1.5n
  foreach t l m h
    meas tran qa FIND v(s1$t) AT=$&tdec > /dev/null
    meas tran qz FIND v(s1$t) AT=$&tto > /dev/null
    if (qa gt half) ne (qz gt half)
      meas tran tq WHEN v(s1$t)=$&half CROSS=1 FROM=$&tdec TO=$&tto > /dev/null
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
  meas tran tdec WHEN v(ph180)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tfrom = tdec + 0.5n
  meas tran tcap WHEN v(ph0)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tfrom = tdec - 1.5n
  meas tran tprev WHEN v(ph0)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tto = tdec + 1.5n
  foreach t l m h
    meas tran qa FIND v(s2$t) AT=$&tdec > /dev/null
    meas tran qz FIND v(s2$t) AT=$&tto > /dev/null
    if (qa gt half) ne (qz gt half)
      meas tran tq WHEN v(s2$t)=$&half CROSS=1 FROM=$&tdec TO=$&tto > /dev/null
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
  meas tran tdec WHEN v(ph270)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tfrom = tdec + 0.5n
  meas tran tcap WHEN v(ph90)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tfrom = tdec - 1.5n
  meas tran tprev WHEN v(ph90)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tto = tdec + 1.5n
  foreach t l m h
    meas tran qa FIND v(s3$t) AT=$&tdec > /dev/null
    meas tran qz FIND v(s3$t) AT=$&tto > /dev/null
    if (qa gt half) ne (qz gt half)
      meas tran tq WHEN v(s3$t)=$&half CROSS=1 FROM=$&tdec TO=$&tto > /dev/null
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
echo "setup_margin_ps = $&setup_margin_ps"
echo "hold_margin_ps = $&hold_margin_ps"
echo "decision_max_ps = $&decision_max_ps"
echo "capture_toggles = $&toggles"

* WORDS AT THE FALLING EDGE OF CK250





compose expected values 1 0 0 1 1 1 1 0 0 0 0 0 1 1 1 1 1 0 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 1 0 0 0 0 0 1 1 1 1 1 0 1 1 1 1 1 1 1 0 0 1 1 0 1 1 1 1 1 0 0 0 0 0 0 0 1 1 0 1 1 1 1 1 1 1 1 0 0 0 0 1 0 0 1 1 1 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 1 0 1 1 0 1 1 1 1 0 0 0 0 0 1 1 1 1 1 0
let errors = 0
let compared = 0
let tcq_max = 0
let tcq_min = 1
let w = 0
while w lt 6
  let tfrom = 9.2n + 4n * w
  meas tran trise WHEN v(ck250)=$&half RISE=1 FROM=$&tfrom > /dev/null
  meas tran tfall WHEN v(ck250)=$&half FALL=1 FROM=$&trise > /dev/null
  let tto = trise + 1.5n
  let i = 0
  foreach d d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
    meas tran dv FIND v($d) AT=$&tfall > /dev/null
    let bit = dv gt half
    let idx = 24 * w + i
    let errors = errors + (bit ne expected[idx])
    let compared = compared + 1
    meas tran da FIND v($d) AT=$&trise > /dev/null
    meas tran dz FIND v($d) AT=$&tto > /dev/null
    if (da gt half) ne (dz gt half)
      meas tran tq WHEN v($d)=$&half CROSS=LAST FROM=$&trise TO=$&tto > /dev/null
      let tcq_max = (tcq_max + tq - trise + abs(tcq_max - tq + trise)) / 2
      let tcq_min = (tcq_min + tq - trise - abs(tcq_min - tq + trise)) / 2
    end
    let i = i + 1
  end
  let w = w + 1
end
meas tran tph270 WHEN v(ph270)=$&half RISE=1 FROM=9.2n > /dev/null
meas tran tck250 WHEN v(ck250)=$&half RISE=1 FROM=9.2n > /dev/null
let ck250_delay_ps = 1e12 * (tck250 - tph270)
let word_tcq_max_ps = 1e12 * tcq_max
let word_tcq_min_ps = 1e12 * tcq_min
let valid_before_fall_ps = 1e12 * (tfall - trise - tcq_max)
let valid_after_fall_ps = 1e12 * (trise + 4n + tcq_min - tfall)
echo "ck250_delay_ps = $&ck250_delay_ps"
echo "word_tcq_max_ps = $&word_tcq_max_ps"
echo "word_tcq_min_ps = $&word_tcq_min_ps"
echo "valid_before_fall_ps = $&valid_before_fall_ps"
echo "valid_after_fall_ps = $&valid_after_fall_ps"
echo "bits_compared = $&compared"
echo "pattern_errors = $&errors"

* HOLD DROOP ON THE WORD LATCHES
* Each latch node is read 800 ps after ck250 rises, once the latch has closed, and again
* just before the next rise. Nothing drives it in between. The last word ends after the run.
let droop = 0
let w = 1
while w lt 5
  let tfrom = 9.2n + 4n * w
  meas tran trise WHEN v(ck250)=$&half RISE=1 FROM=$&tfrom > /dev/null
  let tclosed = trise + 0.8n
  let tnext = trise + 3.95n
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
    meas tran va FIND v(xdemux.w$n) AT=$&tclosed > /dev/null
    meas tran vz FIND v(xdemux.w$n) AT=$&tnext > /dev/null
    let step = abs(va - vz)
    let droop = (droop + step + abs(droop - step)) / 2
  end
  let w = w + 1
end
let word_droop_mv = 1e3 * droop
echo "word_droop_mv = $&word_droop_mv"
.endc

.end
