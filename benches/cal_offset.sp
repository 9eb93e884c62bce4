Calibration comparator input offset at both taps on slow ramps, one mismatch sample a run

Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* RAMPS
* Each pass ramps the pad up and then down across VDDQ/3, and up and down across 2 VDDQ/3,
* n_ramp decisions a ramp. A ramp is given by its values at its first and last clock edge. Its
* corners, and the jumps between ramps, lie 2 ns after the clock falls, inside the track phase.
* The control section sets the later passes.
.param period = 48n
.param first = 30n
.param n_ramp = 6
.param up0_low = -0.05 up1_low = 0.05 dn0_low = 0.05 dn1_low = -0.05
.param up0_high = -0.05 up1_high = 0.05 dn0_high = 0.05 dn1_high = -0.05
.param lead = {period - 26n}
.param lag = 26n
.param span = {(n_ramp - 1) * period}
.param t1 = {first - lead}
.param t2 = {first + span + lag}
.param t3 = {t2 + n_ramp * period}
.param t4 = {t3 + n_ramp * period}
.param t5 = {t4 + n_ramp * period}

Vpad pad_src 0 PWL(0 {vddq/3+up0_low-(up1_low-up0_low)*lead/span}
+ {t1} {vddq/3+up0_low-(up1_low-up0_low)*lead/span} {t2} {vddq/3+up1_low+(up1_low-up0_low)*lag/span}
+ {t2+0.1n} {vddq/3+dn0_low-(dn1_low-dn0_low)*lead/span} {t3} {vddq/3+dn1_low+(dn1_low-dn0_low)*lag/span}
+ {t3+0.1n} {2*vddq/3+up0_high-(up1_high-up0_high)*lead/span} {t4} {2*vddq/3+up1_high+(up1_high-up0_high)*lag/span}
+ {t4+0.1n} {2*vddq/3+dn0_high-(dn1_high-dn0_high)*lead/span} {t5} {2*vddq/3+dn1_high+(dn1_high-dn0_high)*lag/span})
Rdrv pad_src pad 50
Xpad pad vddq 0 pad

* LOGIC INPUTS
* The engine holds the clock high for three word clocks and low for three, and moves select
* with the clock low. Each source is turned over by a bench inverter, as in the logic.
Vck ck_src 0 PULSE({vdd} 0 {first-50p} 100p 100p 23.9n {period})
Vsel sel_src 0 PWL(0 {vdd} {t3} {vdd} {t3+0.1n} 0)
Vswap swap_src 0 {vdd}
XMPCL clock ck_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCL clock ck_src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_clock clock 0 20f $ wire estimate: from the logic
XMPSE select sel_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSE select sel_src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_select select 0 20f $ wire estimate: from the logic
XMPSW swap swap_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSW swap swap_src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_swap swap 0 20f $ wire estimate: from the logic

XLADDER tap1 tap2 vddq 0 tx_ladder
XDUT pad tap1 tap2 clock select swap decision valid vdd 0 cal_comparator

* LOGIC LOAD
Cw_decision decision 0 20f $ wire estimate: to the logic
Cw_valid valid 0 20f $ wire estimate: to the logic
XMPLD vdd decision vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNLD 0 decision 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPLV vdd valid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNLV 0 valid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The SR latch has two stable states, so every pass starts it low.
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* At reltol=1e-4, 7 of 30 mismatch samples at tt decided wrong up to 1 mV beyond their trip
* point, so a ramp flipped more than once, and one trip point moved by 0.9 mV. At 1e-5 the trip
* points lie within 0.06 mV of 1e-6, and a step limit of 1 ns instead of 4 ns moved them by no
* more than that. KLU with device bypass moved none by more than 0.001 mV.
.options klu bypass=1 reltol=1e-5

.control
set nomoremode
let failed = 0
let decisions = 0

* PASSES
* The first pass sweeps 100 mV at 20 mV a decision. Each later pass ramps across the previous
* pass's last two decisions of each ramp, widened by a margin on both sides, so the decisions
* lie 4.2, 0.67 and 0.097 mV apart in the later passes.
let period = 48n
let first = 30n
let tmax = 4n
compose ramps values 6 6 8 11
compose margins values 0.5e-3 0.25e-3 0.15e-3 0
let ramp = ramps[0]
foreach pass 1 2 3 4
  let stop = first + (4 * ramp - 1) * period + 47n
  tran 100p $&stop 0 $&tmax
  if $pass = 1
    write nodes.raw
  end
  let decisions = decisions + 4 * ramp
  let margin = margins[$pass - 1]

  let vdd_now = v(vdd)[0]
  let half = vdd_now / 2
  let edge0 = -1
  meas tran edge0 WHEN v(clock)=$&half RISE=1 > /dev/null
  let edge1 = -1
  meas tran edge1 WHEN v(clock)=$&half RISE=2 > /dev/null
  let bad = (edge0 lt (first - 0.5n)) + (edge0 gt (first + 0.5n)) + (abs(edge1 - edge0 - period) gt 10p)
  if bad > 0
    echo "cal_offset: pass $pass: the clock's first edges are not where the ramps expect them"
  end

  let pad_low = v(pad) - v(tap1)
  let pad_high = v(pad) - v(tap2)
  let src_low = v(pad_src) - v(vddq) / 3
  let src_high = v(pad_src) - 2 * v(vddq) / 3

  * Every decision is read before its edge (pad minus tap), 20 ns after it (decision and valid)
  * and 2 ns before the next (valid released). A failed measure keeps the value set before it,
  * so each starts from a value that the checks refuse.
  let segment = 0
  let widest = 0
  foreach tap low high
    let rising = 1
    foreach way up dn
      let wrong = 0
      let flips = 0
      let state = 1 - rising
      let x_last = 0
      let s_last = 0
      let x_before = 0
      let x_after = 0
      let s_before = 0
      let s_after = 0
      let i = 0
      while i < ramp
        let t_edge = edge0 + (segment * ramp + i) * period
        let t_sample = t_edge - 0.5n
        let t_read = t_edge + 20n
        let t_rest = t_edge + 46n
        let x = 1
        meas tran x FIND pad_{$tap} AT=$&t_sample > /dev/null
        let s = 1
        meas tran s FIND src_{$tap} AT=$&t_sample > /dev/null
        let d = -1
        meas tran d FIND v(decision) AT=$&t_read > /dev/null
        let v_read = -1
        meas tran v_read FIND v(valid) AT=$&t_read > /dev/null
        let v_rest = 9
        meas tran v_rest FIND v(valid) AT=$&t_rest > /dev/null
        let bit = d gt half
        let wrong = wrong + (abs(x) gt 0.2) + (d gt (0.1 * vdd_now)) * (d lt (0.9 * vdd_now))
        let wrong = wrong + (v_read lt (0.9 * vdd_now)) + (v_rest gt (0.1 * vdd_now))
        let wrong = wrong + (i eq 0) * (bit ne state)
        if bit ne state
          let flips = flips + 1
          if flips = 1
            let x_before = x_last
            let x_after = x
            let s_before = s_last
            let s_after = s
          end
          let state = bit
        end
        let x_last = x
        let s_last = s
        let i = i + 1
      end

      if wrong + (flips ne 1) > 0
        echo "cal_offset: pass $pass, $tap tap, $way ramp: $&flips flips, $&wrong decisions refused"
        let bad = bad + wrong + (flips ne 1)
      end
      let trip_{$tap}_{$way} = (x_before + x_after) / 2
      let width = abs(x_after - x_before)
      let widest = (widest + width + abs(widest - width)) / 2
      let sense = 2 * rising - 1
      let start = s_before - sense * margin
      let finish = s_after + sense * margin
      alterparam {$way}0_{$tap} = $&start
      alterparam {$way}1_{$tap} = $&finish
      let segment = segment + 1
      let rising = 1 - rising
    end
  end

  let low_mv = 500 * (trip_low_up + trip_low_dn)
  let high_mv = 500 * (trip_high_up + trip_high_dn)
  echo "cal_offset: pass $pass, $&ramp decisions a ramp: $&low_mv mV at the low tap, $&high_mv mV at the high tap"
  rusage all

  set pass_plot = $curplot
  setplot const
  let failed = failed + {$pass_plot}.bad
  let decisions = {$pass_plot}.decisions
  if $pass < 4
    let ramp = ramps[$pass]
  end
  setplot $pass_plot
  if $pass < 4
    alterparam n_ramp = $&ramp
    reset
  end
end

* FIGURES
* pad minus tap at the trip point, the mean of the up and down ramps' flips
if failed = 0
  let offset_low_mv = 500 * (trip_low_up + trip_low_dn)
  let offset_high_mv = 500 * (trip_high_up + trip_high_dn)
  let ramp_gap_low_mv = 1e3 * (trip_low_up - trip_low_dn)
  let ramp_gap_high_mv = 1e3 * (trip_high_up - trip_high_dn)
  echo "offset_low_mv = $&offset_low_mv"
  echo "offset_high_mv = $&offset_high_mv"
  echo "ramp_gap_low_mv = $&ramp_gap_low_mv"
  echo "ramp_gap_high_mv = $&ramp_gap_high_mv"
  let bracket_mv = 1e3 * widest
  echo "bracket_mv = $&bracket_mv"
  echo "decisions = $&decisions"
else
  echo "cal_offset: no trip point, $&failed checks failed"
end
rusage time
if failed > 0
  quit 1
end
.endc

.end
