iq divider bench
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
.csparam supply = {vdd}

* CLOCK AND RESET DRIVERS
* rst falls in the middle of a ck low phase (15.75 ns), rises again, and falls in the middle of
* a ck high phase (36.25 ns), so both release cases are seen.
Vck ckpre 0 pulse({vdd} 0 0.5n 50p 50p 450p 1n)
XMNCK ck ckpre 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPCK ck ckpre vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
Vrst rstpre 0 pwl(0 0 15.725n 0 15.775n {vdd} 30n {vdd} 30.05n 0 36.225n 0 36.275n {vdd})
XMNR rst rstpre 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPR rst rstpre vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98

XDUT ck rst ph0 ph90 ph180 ph270 vdd 0 iq_divider

* LOADS
* Three slicers on each phase and the demux, which puts one inverter on each phase.
Vin din 0 0.35
Vref dref 0 0.3
XS0L din dref ph0 s0l s0lb vdd 0 strongarm
XS0M din dref ph0 s0m s0mb vdd 0 strongarm
XS0H din dref ph0 s0h s0hb vdd 0 strongarm
XS1L din dref ph90 s1l s1lb vdd 0 strongarm
XS1M din dref ph90 s1m s1mb vdd 0 strongarm
XS1H din dref ph90 s1h s1hb vdd 0 strongarm
XS2L din dref ph180 s2l s2lb vdd 0 strongarm
XS2M din dref ph180 s2m s2mb vdd 0 strongarm
XS2H din dref ph180 s2h s2hb vdd 0 strongarm
XS3L din dref ph270 s3l s3lb vdd 0 strongarm
XS3M din dref ph270 s3m s3mb vdd 0 strongarm
XS3H din dref ph270 s3h s3hb vdd 0 strongarm
XDMX s0l s0m s0h s1l s1m s1h s2l s2m s2h s3l s3m s3h ph0 ph90 ph180 ph270 rst
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 ck250 vdd 0 demux

.tran 5p 40n

.control
set nomoremode
run
let half = 0.5*supply
let lo = 0.2*supply
let hi = 0.8*supply

* RESET RELEASE
* The first ck rise after each release must be followed by the first ph0 rise, within 1 ns.
meas tran tck1 when v(ck)=$&half rise=1 from=15.75n
meas tran tph1 when v(ph0)=$&half rise=1 from=15.75n
meas tran tck2 when v(ck)=$&half rise=1 from=36.25n
meas tran tph2 when v(ph0)=$&half rise=1 from=36.25n
let lag1 = tph1 - tck1
let lag2 = tph2 - tck2
let reset_ok = (lag1 gt 0) * (lag1 lt 1e-9) * (lag2 gt 0) * (lag2 lt 1e-9)
let reset_ck_low_ps = lag1*1e12
let reset_ck_high_ps = lag2*1e12
echo "reset_ck_low_ps = $&reset_ck_low_ps"
echo "reset_ck_high_ps = $&reset_ck_high_ps"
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
  meas tran trise trig v(ph$phase) val=$&lo rise=1 from=24n targ v(ph$phase) val=$&hi rise=1 from=24n
  meas tran tfall trig v(ph$phase) val=$&hi fall=1 from=24n targ v(ph$phase) val=$&lo fall=1 from=24n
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
.endc
.end
