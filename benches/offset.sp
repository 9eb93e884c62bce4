StrongARM input offset on a slow differential ramp, one mismatch sample a run

Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* RAMPS
* Each slicer sees a differential ramp d about its common mode, 40 decisions up from up0 to up1
* and 40 down from dn0 to dn1. The control section sets the second pass's ramps.
.param cm_low = {vddq/6}
.param cm_middle = {vddq/2}
.param cm_high = {5*vddq/6}
.param up0_low = -0.04 up1_low = 0.04 dn0_low = 0.04 dn1_low = -0.04
.param up0_middle = -0.04 up1_middle = 0.04 dn0_middle = 0.04 dn1_middle = -0.04
.param up0_high = -0.04 up1_high = 0.04 dn0_high = 0.04 dn1_high = -0.04

Vplow srcp_low 0 PWL(0 {cm_low+up0_low/2} 10n {cm_low+up0_low/2} 90n {cm_low+up1_low/2} 92n {cm_low+up1_low/2} 92.1n {cm_low+dn0_low/2} 100n {cm_low+dn0_low/2} 180n {cm_low+dn1_low/2})
Vnlow srcn_low 0 PWL(0 {cm_low-up0_low/2} 10n {cm_low-up0_low/2} 90n {cm_low-up1_low/2} 92n {cm_low-up1_low/2} 92.1n {cm_low-dn0_low/2} 100n {cm_low-dn0_low/2} 180n {cm_low-dn1_low/2})
Vpmiddle srcp_middle 0 PWL(0 {cm_middle+up0_middle/2} 10n {cm_middle+up0_middle/2} 90n {cm_middle+up1_middle/2} 92n {cm_middle+up1_middle/2} 92.1n {cm_middle+dn0_middle/2} 100n {cm_middle+dn0_middle/2} 180n {cm_middle+dn1_middle/2})
Vnmiddle srcn_middle 0 PWL(0 {cm_middle-up0_middle/2} 10n {cm_middle-up0_middle/2} 90n {cm_middle-up1_middle/2} 92n {cm_middle-up1_middle/2} 92.1n {cm_middle-dn0_middle/2} 100n {cm_middle-dn0_middle/2} 180n {cm_middle-dn1_middle/2})
Vphigh srcp_high 0 PWL(0 {cm_high+up0_high/2} 10n {cm_high+up0_high/2} 90n {cm_high+up1_high/2} 92n {cm_high+up1_high/2} 92.1n {cm_high+dn0_high/2} 100n {cm_high+dn0_high/2} 180n {cm_high+dn1_high/2})
Vnhigh srcn_high 0 PWL(0 {cm_high-up0_high/2} 10n {cm_high-up0_high/2} 90n {cm_high-up1_high/2} 92n {cm_high-up1_high/2} 92.1n {cm_high-dn0_high/2} 100n {cm_high-dn0_high/2} 180n {cm_high-dn1_high/2})

* PAD SIDE
* inp sees the line's 50 Ohm and the receive pad cell, as the slicer input node does in the lane.
Rplow srcp_low inp_low 50
Xpadlow inp_low vddq 0 pad
Cw_inp_low inp_low 0 15f $ wire estimate
Rpmiddle srcp_middle inp_middle 50
Xpadmiddle inp_middle vddq 0 pad
Cw_inp_middle inp_middle 0 15f $ wire estimate
Rphigh srcp_high inp_high 50
Xpadhigh inp_high vddq 0 pad
Cw_inp_high inp_high 0 15f $ wire estimate

* LADDER SIDE
* inn sees the tap's own resistance (one unit of 520 Ohm against five, and three against three
* at the middle) and its 3.6 pF of MIM decoupling.
Rnlow srcn_low inn_low 433
XCnlowa inn_low 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCnlowb inn_low 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Rnmiddle srcn_middle inn_middle 780
XCnmiddlea inn_middle 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCnmiddleb inn_middle 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Rnhigh srcn_high inn_high 433
XCnhigha inn_high 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCnhighb inn_high 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CLOCK
* 500 MHz, rising at 1 ns and every 2 ns after, through the phase buffer of the lane.
Vck ckn 0 PULSE({vdd} 0 1n 50p 50p 0.95n 2n)
XMPD clk ckn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMND clk ckn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_clk clk 0 15f $ wire estimate

* SLICERS
XDUTlow inp_low inn_low clk q_low qb_low vdd 0 strongarm
XDUTmiddle inp_middle inn_middle clk q_middle qb_middle vdd 0 strongarm
XDUThigh inp_high inn_high clk q_high qb_high vdd 0 strongarm

* DEMUX CAPTURE INPUTS ON Q
* The gates of the demux master stage, tied to their own rails as in the slicer bench.
XMLPlow vdd q_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLNlow 0 q_low 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLPmiddle vdd q_middle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLNmiddle 0 q_middle 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLPhigh vdd q_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLNhigh 0 q_high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_q_low q_low 0 10f $ wire estimate
Cw_qb_low qb_low 0 2f $ wire estimate
Cw_q_middle q_middle 0 10f $ wire estimate
Cw_qb_middle qb_middle 0 2f $ wire estimate
Cw_q_high q_high 0 10f $ wire estimate
Cw_qb_high qb_high 0 2f $ wire estimate

* The SR latches have two stable states, so every run starts them low.
.ic v(q_low)=0 v(q_middle)=0 v(q_high)=0

* Trip points moved by up to 2 mV at the default reltol of 1e-3, so both passes run at 1e-4.
.options klu bypass=1 reltol=1e-4

.control
set nomoremode
foreach cm low middle high
  let first_bad_$cm = 0
end

* The first pass sweeps 80 mV at 2 mV a decision. The second sweeps 6 mV at 0.15 mV a decision
* from 4.5 mV short of the first pass's trip point to 1.5 mV past it, because the tap's RC lags
* the fast ramp by up to 1.4 mV.
foreach pass 1 2
  tran 10p 182n 0 200p
  if $pass = 1
    write nodes.raw
  end
  let half = v(vdd)[0] / 2
  let period = 2n
  let up_end = 92n
  let down_start = 100n
  let first_edge = -1
  meas tran first_edge WHEN v(clk)=$&half RISE=1 > /dev/null
  let clock_bad = (first_edge lt 0.9n) + (first_edge gt 1.3n)
  let failures = 0

  * Each trip point rests on the state before each ramp, the first flip of each ramp and the
  * source difference at the clock edge that made it. A failed measure keeps the value set
  * before it, so each starts from a value that the checks refuse.
  foreach cm low middle high
    let dsrc = v(srcp_$cm) - v(srcn_$cm)
    let q_start = -1
    meas tran q_start FIND v(q_$cm) AT=10n > /dev/null
    let q_peak = -1
    meas tran q_peak FIND v(q_$cm) AT=$&down_start > /dev/null
    let flip_up = -1
    meas tran flip_up WHEN v(q_$cm)=$&half RISE=1 TD=10n > /dev/null
    let flip_dn = -1
    meas tran flip_dn WHEN v(q_$cm)=$&half FALL=1 TD=$&down_start > /dev/null
    let edge_up = first_edge + period * floor((flip_up - first_edge) / period)
    let edge_dn = first_edge + period * floor((flip_dn - first_edge) / period)
    let trip_up = 1
    meas tran trip_up FIND dsrc AT=$&edge_up > /dev/null
    let trip_dn = 1
    meas tran trip_dn FIND dsrc AT=$&edge_dn > /dev/null
    let bad_$cm = first_bad_$cm + clock_bad + (q_start lt -0.5) + (q_start gt half) + (q_peak lt half)
    let bad_$cm = bad_$cm + (flip_up lt 10n) + (flip_up gt up_end) + (flip_dn lt down_start)
    let bad_$cm = bad_$cm + (abs(trip_up) gt 0.1) + (abs(trip_dn) gt 0.1)

    if $pass = 1
      if bad_$cm = 0
        let up0 = trip_up - 4.5m
        let up1 = trip_up + 1.5m
        let dn0 = trip_dn + 4.5m
        let dn1 = trip_dn - 1.5m
        alterparam up0_$cm = $&up0
        alterparam up1_$cm = $&up1
        alterparam dn0_$cm = $&dn0
        alterparam dn1_$cm = $&dn1
      end
    else
      if bad_$cm = 0
        let offset_$cm = 500 * (trip_up + trip_dn)
        let value = offset_$cm
        echo "offset_{$cm}_mv = $&value"
      else
        echo "offset: no trip point at the $cm common mode"
        let failures = failures + 1
      end
    end
  end

  if $pass = 1
    set first = $curplot
    setplot const
    foreach cm low middle high
      let first_bad_$cm = {$first}.bad_$cm
    end
    setplot $first
    reset
  end
end

* FIGURE
* low common mode: the pair's largest overdrive leaves the least gain over the latch, and 30 samples spread 7.1 mV there against 5.3 and 3.2
if bad_low = 0
  let offset_mv = offset_low
  echo "offset_mv = $&offset_mv"
end
rusage time
if failures > 0
  quit 1
end
.endc

.end
