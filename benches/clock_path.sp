clock path delay bench
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
.csparam supply = {vdd}
.csparam change64 = 8.5e-9
.csparam change127 = 18e-9
.csparam stop = 28.6e-9

* KLU gives the same delays as the default solver to 0.01 ps, 25% faster. Device bypass moved
* them by up to 4 ps, so it stays off.
.options klu

* FORWARDED CLOCK
* 1 GHz, 0 to VDDQ with 120 ps edges, through 50 ohm a side. First rising crossing near 0.57 ns.
Vckp ckp_src 0 pulse(0 {vddq} 0.5n 120p 120p 380p 1n)
Vckn ckn_src 0 pulse({vddq} 0 0.5n 120p 120p 380p 1n)
Rckp ckp_src ckp 50
Rckn ckn_src ckn 50
Xpad_p ckp vddq 0 pad
Xpad_n ckn vddq 0 pad
Cw_ckp ckp 0 10f  $ wire estimate
Cw_ckn ckn 0 10f  $ wire estimate

* DATA NODE
Vdata data_src 0 {vddq/3}
Rdata data_src rxd 50
Xpad_d rxd vddq 0 pad
Cw_rxd rxd 0 15f  $ wire estimate, slicer input bus

* CODE
* 0 until 8.5 ns, 64 until 18 ns, then 127. Each bit comes from a kit inverter.
* Each code is read from 2 ns after its change, when the switched capacitors have settled.
Vc6 cb6 0 pwl(0 {vdd} 8.5n {vdd} 8.55n 0)
Vc05 cb05 0 pwl(0 {vdd} 18n {vdd} 18.05n 0)
XMNC6 c6 cb6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC6 c6 cb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNC5 c5 cb05 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC5 c5 cb05 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNC4 c4 cb05 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC4 c4 cb05 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNC3 c3 cb05 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC3 c3 cb05 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNC2 c2 cb05 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC2 c2 cb05 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNC1 c1 cb05 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC1 c1 cb05 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNC0 c0 cb05 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC0 c0 cb05 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* RESET
* Released at 0.2 ns, before the first clock edge reaches the divider.
Vrst rstb 0 pwl(0 0 0.2n 0 0.25n {vdd})
XMNR rst rstb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CLOCK PATH
Xclock_receiver ckp ckn ckr vdd 0 clock_receiver
Xdelay_line ckr c0 c1 c2 c3 c4 c5 c6 ckd vdd 0 delay_line
Xiq_divider ckd rst ph0 ph90 ph180 ph270 vdd 0 iq_divider
Cw_ckd ckd 0 20f  $ wire estimate, as in the lane

* SLICERS
* The demux clock pins are left off, as in the lane's phase search. With them D reads 4.4 ps
* longer at tt, the same at every code.
Xrx_ladder vref1 vref3 vref5 vddq 0 rx_ladder
Xslicer_0l rxd vref1 ph0 s0l s0lb vdd 0 strongarm
Xslicer_0m rxd vref3 ph0 s0m s0mb vdd 0 strongarm
Xslicer_0h rxd vref5 ph0 s0h s0hb vdd 0 strongarm
Xslicer_1l rxd vref1 ph90 s1l s1lb vdd 0 strongarm
Xslicer_1m rxd vref3 ph90 s1m s1mb vdd 0 strongarm
Xslicer_1h rxd vref5 ph90 s1h s1hb vdd 0 strongarm
Xslicer_2l rxd vref1 ph180 s2l s2lb vdd 0 strongarm
Xslicer_2m rxd vref3 ph180 s2m s2mb vdd 0 strongarm
Xslicer_2h rxd vref5 ph180 s2h s2hb vdd 0 strongarm
Xslicer_3l rxd vref1 ph270 s3l s3lb vdd 0 strongarm
Xslicer_3m rxd vref3 ph270 s3m s3mb vdd 0 strongarm
Xslicer_3h rxd vref5 ph270 s3h s3hb vdd 0 strongarm

* The SR latches are bistable, so they start from a set state.
.ic v(s0l)=0 v(s0lb)={vdd} v(s0m)=0 v(s0mb)={vdd} v(s0h)=0 v(s0hb)={vdd}
.ic v(s1l)=0 v(s1lb)={vdd} v(s1m)=0 v(s1mb)={vdd} v(s1h)=0 v(s1hb)={vdd}
.ic v(s2l)=0 v(s2lb)={vdd} v(s2m)=0 v(s2mb)={vdd} v(s2h)=0 v(s2hb)={vdd}
.ic v(s3l)=0 v(s3lb)={vdd} v(s3m)=0 v(s3mb)={vdd} v(s3h)=0 v(s3hb)={vdd}

.tran 5p 28.6n 0 5p

.control
set nomoremode
run
write nodes.raw
rusage all
let half = 0.5*supply
let vdiff = v(ckp) - v(ckn)

* EDGE TRACE
* Eight consecutive pad crossings are taken at each code, and each is followed through the
* receiver, every stage of the line and the divider to the slicer clock edge it causes.
* D spans two to four clock periods, so the nearest crossing would be wrong. Inside the line
* the edge goes to the first crossing of the next stage, which must come within 300 ps.
let codes = vector(3)
let codes[1] = 64
let codes[2] = 127
let windows = vector(3)
let windows[0] = 2e-9
let windows[1] = change64 + 2e-9
let windows[2] = change127 + 2e-9
let ends = vector(3)
let ends[0] = change64
let ends[1] = change127
let ends[2] = stop
let delay = vector(24)
let receiver = vector(24)
let line = vector(24)
let divider = vector(24)
let phases = vector(24)
let failures = 0
let worst_stage = 0

let k = 0
while k < 3
  let tfrom = windows[k]
  let e = 0
  while e < 8
    let index = 8*k + e
    let tpad = -1
    meas tran tpad when vdiff=0 cross=1 from=$&tfrom > /dev/null
    let tprobe = tpad + 50e-12
    meas tran vprobe find vdiff at=$&tprobe > /dev/null
    let rising = vprobe gt 0
    if rising
      set sense = rise
    else
      set sense = fall
    end

    * receiver: the next ckr edge of the same sense
    let tin = -1
    meas tran tin when v(ckr)=$&half $sense=1 from=$&tpad > /dev/null
    if (tpad lt 0) | (tin le tpad) | (tin - tpad ge 0.5e-9)
      let failures = failures + 1
    end

    * line: stage by stage
    let tprev = tin
    foreach node xdelay_line.d1 xdelay_line.d2 xdelay_line.d3 xdelay_line.d4 xdelay_line.d5 xdelay_line.d6 xdelay_line.d7 xdelay_line.d8 xdelay_line.d9 xdelay_line.d10 xdelay_line.d11 xdelay_line.d12 xdelay_line.d13 xdelay_line.d14 xdelay_line.d15 xdelay_line.d16 xdelay_line.d17 xdelay_line.d18 xdelay_line.d19 xdelay_line.d20 xdelay_line.d21 xdelay_line.d22 xdelay_line.d23 xdelay_line.d24 xdelay_line.d25 xdelay_line.d26 xdelay_line.d27 xdelay_line.d28 xdelay_line.d29 xdelay_line.d30 xdelay_line.d31 xdelay_line.d32 xdelay_line.d33 ckd
      let tnext = -1
      meas tran tnext when v($node)=$&half cross=1 from=$&tprev > /dev/null
      if (tnext le tprev) | (tnext - tprev ge 0.3e-9)
        let failures = failures + 1
      end
      if tnext - tprev gt worst_stage
        let worst_stage = tnext - tprev
      end
      let tprev = tnext
    end
    let tout = tprev
    if tout ge ends[k]
      let failures = failures + 1
    end

    * divider
    * A rising ckd opens the master latch (ckm), which moves ph0 and ph180, and a falling one
    * opens the slave (cks), which moves ph90 and ph270. Within its own pair the caused edge is
    * the next rise, because the pair last moved a whole clock period earlier. The first four
    * edges try both phases of the pair, the last four the phase found four edges earlier,
    * because the other phase may not rise again before the run ends.
    if rising
      set latch = ckm
      set pair = ( 0 180 )
    else
      set latch = cks
      set pair = ( 90 270 )
    end
    let topen = -1
    meas tran topen when v(xiq_divider.$latch)=$&half rise=1 from=$&tout > /dev/null
    if (topen le tout) | (topen - tout ge 0.3e-9)
      let failures = failures + 1
    end
    if e lt 4
      let tph = 1
      foreach phase $pair
        let trise = -1
        meas tran trise when v(ph$phase)=$&half rise=1 from=$&tout > /dev/null
        if (trise gt tout) & (trise lt tph)
          let tph = trise
          let phases[index] = $phase
        end
      end
    else
      let found = phases[index - 4]
      let phases[index] = found
      let tph = -1
      meas tran tph when v(ph$&found)=$&half rise=1 from=$&tout > /dev/null
    end
    if (tph le topen) | (tph - tout ge 1e-9) | (tph ge ends[k])
      let failures = failures + 1
    end

    let delay[index] = (tph - tpad)*1e12
    let receiver[index] = (tin - tpad)*1e12
    let line[index] = (tout - tin)*1e12
    let divider[index] = (tph - tout)*1e12
    let tfrom = tpad + 0.25e-9
    let e = e + 1
  end
  let k = k + 1
end

* RESULTS
* The last four edges of each code, one for each phase, give D. The first four check that the
* path has settled, edge for edge one divider period earlier.
let d_settle_ps = 0
let d_spread_ps = 0
let k = 0
while k < 3
  let first = 8*k
  let settled = delay[first + 4, first + 7]
  let change = settled - delay[first, first + 3]
  let settle = vecmax(abs(change))
  if settle gt d_settle_ps
    let d_settle_ps = settle
  end
  let spread = vecmax(settled) - vecmin(settled)
  if spread gt d_spread_ps
    let d_spread_ps = spread
  end
  let code = codes[k]
  let value = mean(settled)
  echo "d_code{$&code}_ps = $&value"
  let value = mean(receiver[first + 4, first + 7])
  echo "receiver_code{$&code}_ps = $&value"
  let value = mean(line[first + 4, first + 7])
  echo "line_code{$&code}_ps = $&value"
  let value = mean(divider[first + 4, first + 7])
  echo "divider_code{$&code}_ps = $&value"
  let k = k + 1
end
let d_range_ps = mean(delay[20, 23]) - mean(delay[4, 7])
let worst_stage_ps = worst_stage*1e12
echo "d_range_ps = $&d_range_ps"
echo "d_phase_spread_ps = $&d_spread_ps"
echo "d_settle_ps = $&d_settle_ps"
echo "worst_stage_ps = $&worst_stage_ps"
echo "pairing_failures = $&failures"
.endc
.end
