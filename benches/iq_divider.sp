iq divider bench
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
.csparam supply = {vdd}

* CLOCK AND RESET DRIVERS
* ck is high from about 0.55 ns to 1.05 ns of every nanosecond. rst falls in the middle of a high
* phase (15.75 ns), rises again, and falls in the middle of a low phase (36.25 ns), so both
* release cases are seen.
Vck ckpre 0 pulse({vdd} 0 0.5n 50p 50p 450p 1n)
XMNCK ck ckpre 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPCK ck ckpre vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
Cw_ck ck 0 20f
Vrst rstpre 0 pwl(0 0 15.725n 0 15.775n {vdd} 30n {vdd} 30.05n 0 36.225n 0 36.275n {vdd})
XMNR rst rstpre 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPR rst rstpre vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
Cw_rst rst 0 30f

XDUT ck rst ph0 ph90 ph180 ph270 vdd 0 iq_divider

* LOADS
* On each phase, the clock inverters of three slicers merged into one of three times the width,
* loaded by their tail and reset gates, and the demux's first clock inverter. The demux's reset
* inverter, loaded by the gates it drives, and 30 fF of wire load rst.
XMPSC0 slicer_ckb0 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNSC0 slicer_ckb0 ph0 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPST0 vdd slicer_ckb0 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMNSR0 0 slicer_ckb0 0 0 sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPB0 ph0_b ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB0 ph0_b ph0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_ph0_b ph0_b 0 15f
XMPSC90 slicer_ckb90 ph90 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNSC90 slicer_ckb90 ph90 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPST90 vdd slicer_ckb90 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMNSR90 0 slicer_ckb90 0 0 sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPB90 ph90_b ph90 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB90 ph90_b ph90 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_ph90_b ph90_b 0 15f
XMPSC180 slicer_ckb180 ph180 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNSC180 slicer_ckb180 ph180 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPST180 vdd slicer_ckb180 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMNSR180 0 slicer_ckb180 0 0 sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPB180 ph180_b ph180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB180 ph180_b ph180 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_ph180_b ph180_b 0 15f
XMPSC270 slicer_ckb270 ph270 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNSC270 slicer_ckb270 ph270 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPST270 vdd slicer_ckb270 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMNSR270 0 slicer_ckb270 0 0 sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPB270 ph270_b ph270 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB270 ph270_b ph270 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_ph270_b ph270_b 0 15f
XMPDR demux_rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNDR demux_rstb rst 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDG vdd demux_rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNDG 0 demux_rstb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_demux_rstb demux_rstb 0 5f

.tran 5p 40n

.control
set nomoremode
run
write nodes.raw
let half = 0.5*supply
let lo = 0.2*supply
let hi = 0.8*supply

* RESET RELEASE
* The first ck rise after each release must be followed by the first ph0 rise, within 1 ns.
* The first release is in a ck high phase, the second in a low phase.
meas tran tck1 when v(ck)=$&half rise=1 from=15.75n
meas tran tph1 when v(ph0)=$&half rise=1 from=15.75n
meas tran tck2 when v(ck)=$&half rise=1 from=36.25n
meas tran tph2 when v(ph0)=$&half rise=1 from=36.25n
let lag1 = tph1 - tck1
let lag2 = tph2 - tck2
let reset_ok = (lag1 gt 0) * (lag1 lt 1e-9) * (lag2 gt 0) * (lag2 lt 1e-9)
let reset_ck_high_ps = lag1*1e12
let reset_ck_low_ps = lag2*1e12
echo "reset_ck_high_ps = $&reset_ck_high_ps"
echo "reset_ck_low_ps = $&reset_ck_low_ps"
echo "reset_ok = $&reset_ok"

* PHASE SPACING
* Steady state between the two resets: ph0 rises at t0, then each phase 500 ps later.
meas tran tck when v(ck)=$&half rise=1 from=24n
meas tran t0 when v(ph0)=$&half rise=1 from=$&tck
meas tran t90 when v(ph90)=$&half rise=1 from=$&t0
meas tran t180 when v(ph180)=$&half rise=1 from=$&t0
meas tran t270 when v(ph270)=$&half rise=1 from=$&t0
meas tran t360 when v(ph0)=$&half rise=2 from=$&tck
let spacing_0_90_ps = (t90 - t0 - 500p)*1e12
let spacing_90_180_ps = (t180 - t90 - 500p)*1e12
let spacing_180_270_ps = (t270 - t180 - 500p)*1e12
let spacing_270_360_ps = (t360 - t270 - 500p)*1e12
let ck_to_ph0_ps = (t0 - tck)*1e12
echo "spacing_0_90_ps = $&spacing_0_90_ps"
echo "spacing_90_180_ps = $&spacing_90_180_ps"
echo "spacing_180_270_ps = $&spacing_180_270_ps"
echo "spacing_270_360_ps = $&spacing_270_360_ps"
echo "ck_to_ph0_ps = $&ck_to_ph0_ps"

* DUTY CYCLE AND EDGES
foreach phase 0 90 180 270
  meas tran tr when v(ph$phase)=$&half rise=1 from=24n
  meas tran tf when v(ph$phase)=$&half fall=1 from=$&tr
  meas tran tn when v(ph$phase)=$&half rise=1 from=$&tf
  let rise_from = tr - 150p
  let fall_from = tf - 150p
  meas tran trise trig v(ph$phase) val=$&lo rise=1 from=$&rise_from targ v(ph$phase) val=$&hi rise=1 from=$&rise_from
  meas tran tfall trig v(ph$phase) val=$&hi fall=1 from=$&fall_from targ v(ph$phase) val=$&lo fall=1 from=$&fall_from
  let duty = 100*(tf - tr)/(tn - tr)
  let rise_ps = trise*1e12
  let fall_ps = tfall*1e12
  echo "duty_ph{$phase}_pct = $&duty"
  echo "rise_ph{$phase}_ps = $&rise_ps"
  echo "fall_ph{$phase}_ps = $&fall_ps"
end

* LEVELS
meas tran vmax max v(ph0) from=24n to=30n
meas tran vmin min v(ph0) from=24n to=30n
let ph0_high_v = vmax
let ph0_low_v = vmin
echo "ph0_high_v = $&ph0_high_v"
echo "ph0_low_v = $&ph0_low_v"
rusage all
.endc
.end
