demux reset bench
Vdd vdd 0 {vdd}
.csparam supply = {vdd}

* FOUR PHASES
* Kit stages as in the demux bench. ph180 rises at 1.5 ns and every 2 ns after, ph270 500 ps later.
Vph0 ph0_src 0 PULSE({vdd} 0 0.5n 50p 50p 0.95n 2n)
Vph90 ph90_src 0 PULSE({vdd} 0 1n 50p 50p 0.95n 2n)
Vph180 ph180_src 0 PULSE(0 {vdd} 0.5n 50p 50p 0.95n 2n)
Vph270 ph270_src 0 PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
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
* Released at 2.5 ns in the main run. The sweep moves the release.
Vrst rst_src 0 PULSE(0 {vdd} 2.5n 50p 50p 20n 40n)
XMPRST rst rst_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNRST rst rst_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the IQ divider's reset pin and the wire to it, as in the lane
XMPRIQ rst_iq rst vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNRIQ rst_iq rst 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCIQ 0 rst 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_rst rst 0 8f $ wire estimate

* STATIC SLICER DECISIONS
XDEMUX vdd 0 vdd 0 vdd 0 vdd vdd 0 0 0 vdd ph0 ph90 ph180 ph270 rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 ck250 vdd 0 demux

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

.control
set nomoremode
let half = 0.5 * supply
let period = 2n

* MAIN RUN
tran 5p 7n
write nodes.raw
meas tran main_in WHEN v(rst)=$&half FALL=1
meas tran main_release WHEN v(xdemux.rq)=$&half RISE=1 FROM=$&main_in
meas tran main_edge WHEN v(ph270)=$&half RISE=1 FROM=$&main_release
meas tran main_ck250 WHEN v(ck250)=$&half RISE=1 FROM=$&main_in
let ck250_delay_ps = (main_ck250 - main_edge) * 1e12
let retimed_release_slack_ps = (main_edge - main_release) * 1e12
echo "ck250_delay_ps = $&ck250_delay_ps"
echo "retimed_release_slack_ps = $&retimed_release_slack_ps"

* RELEASE SWEEP
* The release moves over one ph270 period in 10 ps steps. For each run, start counts the ph270
* rising edges from the first one after the retimed reset has left (the release edge) to the
* one that raises ck250. A run fails if a measure is missing or if ck250 dips below half VDD in
* the 1.5 ns after its first rise (or up to the end of the run). The step is coarser than in the
* main run, which alone is checked for overshoot, and device bypass is on (it moved the release
* slack by under 1 ps in four runs at ff).
save ph180 ph270 rst ck250 xdemux.rq
option bypass=1
setplot const
let releases = 200
let start = vector(releases)
let slack = vector(releases)
let bad = 0
let k = 0
while k < releases
  let td = 1.4n + k * 10p
  let tstop = td + 3.3n
  alter @vrst[pulse] = [ 0 $&supply $&td 50p 50p 20n 40n ]
  tran 10p $&tstop 0 20p
  let t_in = -1
  let t_release = -1
  let t_edge = -1
  let t_ck250 = -1
  let ck250_low = -1
  meas tran t_in WHEN v(rst)=$&half FALL=1
  meas tran t_release WHEN v(xdemux.rq)=$&half RISE=1 FROM=$&t_in
  meas tran t_edge WHEN v(ph270)=$&half RISE=1 FROM=$&t_release
  meas tran t_ck250 WHEN v(ck250)=$&half RISE=1 FROM=$&t_in
  let ta = t_ck250 + 0.1n
  let tb = t_ck250 + 1.5n
  if tb gt tstop
    let tb = tstop
  end
  meas tran ck250_low MIN v(ck250) FROM=$&ta TO=$&tb
  set run = $curplot
  setplot const
  let ok = ({$run}.t_in gt 0) * ({$run}.t_release gt {$run}.t_in) * ({$run}.t_edge gt {$run}.t_release)
  let ok = ok * ({$run}.t_ck250 gt {$run}.t_in) * ({$run}.ck250_low gt half)
  let start[k] = floor(({$run}.t_ck250 - {$run}.t_edge) / period)
  let slack[k] = {$run}.t_edge - {$run}.t_release
  if ok eq 0
    let bad = bad + 1
    let start[k] = -9
  end
  destroy $run
  let k = k + 1
end

* DISTINCT STARTS
let first = vecmin(start)
let last = vecmax(start)
let distinct_start_edges = 0
let value = first
while value le last
  let hits = vecmax(start eq value)
  let distinct_start_edges = distinct_start_edges + hits
  let value = value + 1
end
let sweep_bad_runs = bad
let start_edge = first
let release_slack_min_ps = vecmin(slack) * 1e12
let release_slack_max_ps = vecmax(slack) * 1e12
echo "sweep_bad_runs = $&sweep_bad_runs"
echo "distinct_start_edges = $&distinct_start_edges"
echo "start_edge = $&start_edge"
echo "release_slack_min_ps = $&release_slack_min_ps"
echo "release_slack_max_ps = $&release_slack_max_ps"
rusage all
.endc

.end
