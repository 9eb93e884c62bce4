reset retimer bench
Vdd vdd 0 {vdd}
.csparam supply = {vdd}

* CLOCK
* An inverter of the delay line's output size makes ckd. Its rising edges sit near 0.55 ns plus
* whole nanoseconds.
Vck ckpre 0 pulse({vdd} 0 0.5n 50p 50p 450p 1n)
XMNCK ckd ckpre 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPCK ckd ckpre vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
Cw_ckd ckd 0 20f

* RESET FROM THE LOGIC
* A small inverter stands in for the logic's output cell. The main run releases at 0.3 ns and
* asserts again at 6.3 ns. The sweep moves the release.
Vrst rstpre 0 pulse(0 {vdd} 0.3n 50p 50p 6n 20n)
XMNR rst_in rstpre 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMPR rst_in rstpre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_rst_in rst_in 0 20f

* RETIMER AND DIVIDER
XRET rst_in ckd rst_out vdd 0 reset_retimer
Cw_rst_out rst_out 0 30f
XDIV ckd rst_out ph0 ph90 ph180 ph270 vdd 0 iq_divider
XMPDR demux_rstb rst_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNDR demux_rstb rst_out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PHASE LOADS
* On each phase, the clock inverters of three slicers merged into one of three times the width,
* loaded by their tail and reset gates, and the demux's first clock inverter.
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

* SETUP PROBE
* A second divider on its own copy of the clock takes its reset straight from an inverter of the
* retimer's output size, so the search below can place the release anywhere. It stays in reset
* in the main run and the sweep.
Vckprobe probe_ckpre 0 pulse({vdd} 0 0.5n 50p 50p 450p 1n)
XMNCKP probe_ck probe_ckpre 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPCKP probe_ck probe_ckpre vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
Cw_probe_ck probe_ck 0 20f
Vprobe probepre 0 pulse(0 {vdd} 30n 50p 50p 20n 60n)
XMNPR probe_rst probepre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPPR probe_rst probepre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_probe_rst probe_rst 0 30f
XPROBE probe_ck probe_rst probe_ph0 probe_ph90 probe_ph180 probe_ph270 vdd 0 iq_divider

.control
set nomoremode
let half = 0.5*supply
let period = 1n

* MAIN RUN
tran 2p 8n 0 5p
write nodes.raw
meas tran main_in when v(rst_in)=$&half fall=1
meas tran main_out when v(rst_out)=$&half fall=1
meas tran main_edge when v(ckd)=$&half rise=1 from=$&main_out
meas tran main_ph0 when v(ph0)=$&half rise=1 from=$&main_in
meas tran assert_in when v(rst_in)=$&half rise=1 from=6n
meas tran assert_out when v(rst_out)=$&half rise=1 from=6n
meas tran stop_high max v(ph0) from=7.5n to=8n
let assert_delay_ps = (assert_out - assert_in)*1e12
let main_start_ps = (main_ph0 - main_edge)*1e12
let ph0_after_assert_v = stop_high
echo "assert_delay_ps = $&assert_delay_ps"
echo "main_start_ps = $&main_start_ps"
echo "ph0_after_assert_v = $&ph0_after_assert_v"

* RELEASE SWEEP
* rstpre rises 100 times, 10 ps apart over one clock period. For each release, start counts the
* ckd rising edges from the module's release edge (the first rising edge at which rst_out has
* fallen) to the edge that raises ph0. The probe's clock is stopped to save time, and the step
* is coarser than in the main run, which alone is checked for overshoot.
save ckd rst_in rst_out ph0 probe_ck probe_rst probe_ph0
alter @vckprobe[pulse] = [ $&supply $&supply 0.5n 50p 50p 450p 1n ]
setplot const
let releases = 100
let start = vector(releases)
let release_edge = vector(releases)
let delay = vector(releases)
let slack = vector(releases)
let bad = 0
let k = 0
while k < releases
  let td = 0.02n + k*10p
  alter @vrst[pulse] = [ 0 $&supply $&td 50p 50p 20n 40n ]
  tran 10p 4.3n 0 20p
  let t_in = -1
  let t_out = -1
  let t_edge = -1
  let t_launch = -1
  let t_ph0 = -1
  meas tran t_in when v(rst_in)=$&half fall=1
  meas tran t_out when v(rst_out)=$&half fall=1 from=$&t_in
  meas tran t_edge when v(ckd)=$&half rise=1 from=$&t_out
  meas tran t_launch when v(ckd)=$&half rise=last from=$&t_in to=$&t_out
  meas tran t_ph0 when v(ph0)=$&half rise=1 from=$&t_in
  set run = $curplot
  setplot const
  let ok = ({$run}.t_in gt 0) * ({$run}.t_out gt {$run}.t_in) * ({$run}.t_launch gt 0)
  let ok = ok * ({$run}.t_edge gt {$run}.t_out) * ({$run}.t_ph0 gt {$run}.t_edge)
  let start[k] = floor(({$run}.t_ph0 - {$run}.t_edge)/period)
  let release_edge[k] = floor({$run}.t_edge/period)
  let delay[k] = {$run}.t_out - {$run}.t_launch
  let slack[k] = {$run}.t_edge - {$run}.t_out
  if ok eq 0
    let bad = bad + 1
    let start[k] = -1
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
let start_edge = first
let release_edges_seen = vecmax(release_edge) - vecmin(release_edge) + 1
let retimer_delay_ps = vecmax(delay)*1e12
let retimer_delay_min_ps = vecmin(delay)*1e12
let sweep_bad_runs = bad
echo "sweep_bad_runs = $&sweep_bad_runs"
echo "distinct_start_edges = $&distinct_start_edges"
echo "start_edge = $&start_edge"
echo "release_edges_seen = $&release_edges_seen"
echo "retimer_delay_ps = $&retimer_delay_ps"
echo "retimer_delay_min_ps = $&retimer_delay_min_ps"

* SETUP SEARCH
* The probe's release is moved toward its clock's rising edge near 2.55 ns until ph0 no longer
* starts on that edge. The retimer stays in reset with its clock stopped. need is the time before
* the edge by which the reset must reach the divider pin.
alter @vrst[pulse] = [ 0 $&supply 30n 50p 50p 20n 60n ]
alter @vck[pulse] = [ $&supply $&supply 0.5n 50p 50p 450p 1n ]
alter @vckprobe[pulse] = [ $&supply 0 0.5n 50p 50p 450p 1n ]
let early = 1.65n
let late = 2.75n
let step = 0
let search_ok = 1
let need = -1
while step < 12
  if step eq 0
    let td = early
  else
    if step eq 1
      let td = late
    else
      let td = 0.5*(early + late)
    end
  end
  alter @vprobe[pulse] = [ 0 $&supply $&td 50p 50p 20n 60n ]
  tran 10p 4.3n 0 20p
  let p_in = -1
  let p_edge = -1
  let p_ph0 = -1
  meas tran p_edge when v(probe_ck)=$&half rise=1 from=2.3n
  meas tran p_in when v(probe_rst)=$&half fall=1
  meas tran p_ph0 when v(probe_ph0)=$&half rise=1 from=$&p_in
  set run = $curplot
  setplot const
  let found = ({$run}.p_edge gt 0) * ({$run}.p_in gt 0) * ({$run}.p_ph0 gt {$run}.p_edge)
  let on_edge = ({$run}.p_ph0 - {$run}.p_edge) lt period
  if found eq 0
    let search_ok = 0
  end
  if step eq 0
    if on_edge eq 0
      let search_ok = 0
    end
    let need = {$run}.p_edge - {$run}.p_in
  end
  if step eq 1
    if on_edge eq 1
      let search_ok = 0
    end
  end
  if step gt 1
    if on_edge eq 1
      let early = td
      let need = {$run}.p_edge - {$run}.p_in
    else
      let late = td
    end
  end
  destroy $run
  let step = step + 1
end
let divider_setup_need_ps = need*1e12
let divider_setup_margin_ps = (vecmin(slack) - need)*1e12
let divider_hold_margin_ps = (period - vecmax(slack) + need)*1e12
if search_ok eq 0
  let divider_setup_margin_ps = -1e6
  let divider_hold_margin_ps = -1e6
end
echo "setup_search_ok = $&search_ok"
echo "divider_setup_need_ps = $&divider_setup_need_ps"
echo "divider_setup_margin_ps = $&divider_setup_margin_ps"
echo "divider_hold_margin_ps = $&divider_hold_margin_ps"
rusage all
.endc
.end
