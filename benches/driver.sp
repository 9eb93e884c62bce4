Driver levels, output resistance, trim range and edges with predriver and pad
.param tu=16 td=16 tf=16 lvl=0
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* TRIM CODES
Vtu0 tu0 0 {vdd*(floor(tu/1)-2*floor(tu/2))}
Vtu1 tu1 0 {vdd*(floor(tu/2)-2*floor(tu/4))}
Vtu2 tu2 0 {vdd*(floor(tu/4)-2*floor(tu/8))}
Vtu3 tu3 0 {vdd*(floor(tu/8)-2*floor(tu/16))}
Vtu4 tu4 0 {vdd*(floor(tu/16)-2*floor(tu/32))}
Vtd0 td0 0 {vdd*(floor(td/1)-2*floor(td/2))}
Vtd1 td1 0 {vdd*(floor(td/2)-2*floor(td/4))}
Vtd2 td2 0 {vdd*(floor(td/4)-2*floor(td/8))}
Vtd3 td3 0 {vdd*(floor(td/8)-2*floor(td/16))}
Vtd4 td4 0 {vdd*(floor(td/16)-2*floor(td/32))}
Vtf0 tf0 0 {vdd*(floor(tf/1)-2*floor(tf/2))}
Vtf1 tf1 0 {vdd*(floor(tf/2)-2*floor(tf/4))}
Vtf2 tf2 0 {vdd*(floor(tf/4)-2*floor(tf/8))}
Vtf3 tf3 0 {vdd*(floor(tf/8)-2*floor(tf/16))}
Vtf4 tf4 0 {vdd*(floor(tf/16)-2*floor(tf/32))}

* SYMBOL SOURCES
* Each stream starts at the bit of level lvl, which is what the operating point sees, and
* toggles every two UI in the transient so that each edge settles. Mux4-sized output inverters
* drive the predriver, each behind a shaping inverter that gives it a gate's edge.
VH h_in 0 pulse({vdd*floor(lvl/3)} {vdd*(1-floor(lvl/3))} 0.5n 50p 50p 950p 2n)
XH0N h_src h_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH0P h_src h_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.52 ps=2.52
XHN h h_src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP h h_src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VM m_in 0 pulse({vdd*floor(lvl/2)} {vdd*(1-floor(lvl/2))} 0.5n 50p 50p 950p 2n)
XM0N m_src m_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0P m_src m_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.52 ps=2.52
XMN m m_src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP m m_src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VL l_in 0 pulse({vdd*floor((lvl+2)/3)} {vdd*(1-floor((lvl+2)/3))} 0.5n 50p 50p 950p 2n)
XL0N l_src l_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL0P l_src l_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.52 ps=2.52
XLN l l_src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP l l_src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mux outputs to the predriver, as in the lane
Cw_h h 0 4f
Cw_m m 0 4f
Cw_l l 0 4f

* DEVICE UNDER TEST
Xpre h m l tu0 tu1 tu2 tu3 tu4 td0 td1 td2 td3 td4 tf0 tf1 tf2 tf3 tf4
+ hp0 hp1 hp2 hp3 hp4 hp5 hn0 hn1 hn2 hn3 hn4 hn5 mp0 mp1 mp2 mp3 mp4 mp5 mn0 mn1 mn2 mn3 mn4 mn5 lp0 lp1 lp2 lp3 lp4 lp5 ln0 ln1 ln2 ln3 ln4 ln5 vdd 0 predriver
Xdrv hp0 hp1 hp2 hp3 hp4 hp5 hn0 hn1 hn2 hn3 hn4 hn5 mp0 mp1 mp2 mp3 mp4 mp5 mn0 mn1 mn2 mn3 mn4 mn5 lp0 lp1 lp2 lp3 lp4 lp5 ln0 ln1 ln2 ln3 ln4 ln5 pad vddq 0 driver
Xpad pad vddq 0 pad
* LOAD
* data line d of the interposer channel, quiet neighbours held by 50 ohm at the near end,
* receiver pad and twelve slicer input pairs (16/0.25 PMOS each) at the far end
Xchannel agg_a pad agg_b ckp ckn far_a rxd far_b ckp_far ckn_far 0 channel
Ragg_a agg_a 0 50
Ragg_b agg_b 0 50
Rckp ckp 0 50
Rckn ckn 0 50
Xpad_rx rxd vddq 0 pad
XSLICERS vdd rxd vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=0.25 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58
* small-signal probe for the output resistance
Iprobe 0 pad dc 0 ac 1

.control

* EDGES AT BOTH ENDS OF THE LINE, LEVEL 0 TO 3 AND BACK
* Levels 0 and 3 sit at the rails, so 10 and 90% are taken of VDDQ. A 1 ps step stopped on a
* tiny last step at tstop, so the step is 2 ps. Each edge is searched from its own stream
* edge (2.5 and 3.5 ns), because the line's reflection can leave a plateau near 90% on the
* falling pad that a count of crossings would take for a rise.
tran 2p 4.6n
write nodes.raw
let p10 = 0.1*v(vddq)[0]
let p90 = 0.9*v(vddq)[0]
set p10 = "$&p10"
set p90 = "$&p90"
meas tran t_rise trig v(pad) val=$p10 rise=1 td=2.5n targ v(pad) val=$p90 rise=1 td=2.5n
meas tran t_fall trig v(pad) val=$p90 fall=1 td=3.5n targ v(pad) val=$p10 fall=1 td=3.5n
meas tran t_far_rise trig v(rxd) val=$p10 rise=1 td=2.5n targ v(rxd) val=$p90 rise=1 td=2.5n
meas tran t_far_fall trig v(rxd) val=$p90 fall=1 td=3.5n targ v(rxd) val=$p10 fall=1 td=3.5n
let rise = t_rise*1e12
let fall = t_fall*1e12
let far_rise = t_far_rise*1e12
let far_fall = t_far_fall*1e12
echo "pad_rise_ps = $&rise"
echo "pad_fall_ps = $&fall"
echo "far_end_rise_ps = $&far_rise"
echo "far_end_fall_ps = $&far_fall"

* LEVELS, STATIC CURRENT AND OUTPUT RESISTANCE AT MID CODE
* 1 A of AC current into the pad, read at 1 kHz
set rmin = 1e9
set rmax = 0
foreach level 0 1 2 3
  alterparam lvl = $level
  reset
  op
  let lv = v(pad)*1000
  let iq = -i(vddq)*1000
  set vq = "$&v(vddq)"
  echo "level{$level}_mv = $&lv"
  echo "iddq_level{$level}_ma = $&iq"
  set lv{$level} = "$&lv"
  ac lin 1 1k 1k
  let r = mag(v(pad))
  echo "rout_l{$level}_ohm = $&r"
  if r < $rmin
    set rmin = "$&r"
  end
  if r > $rmax
    set rmax = "$&r"
  end
end
let spread = ($rmax/$rmin - 1)*100
echo "rout_max_ohm = $rmax"
echo "rout_spread_pct = $&spread"
let lower = $lv1 - $lv0
let middle = $lv2 - $lv1
let upper = $lv3 - $lv2
let rlm = min(lower, min(middle, upper)) / max(lower, max(middle, upper))
let l1err = $lv1 - $vq*1000/3
let l2err = $lv2 - $vq*2000/3
echo "level1_error_mv = $&l1err"
echo "level2_error_mv = $&l2err"
echo "rlm_mid = $&rlm"

* TRIM RANGE AND SEARCH
* Level 1 depends on td alone and level 2 on tu alone, so each is searched on its own.
* Besides the code nearest the target, each sweep keeps its largest step and the larger
* of the two steps beside the chosen code.
set step_max = 0
alterparam lvl = 1
set best_td = 16
set err_td = 1
set step_td = 0
set after = 0
set prev = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam td = $code
  reset
  op
  let lv = v(pad)*1000
  let e = abs(v(pad) - v(vddq)/3)
  let dl = 0
  if $code > 0
    let dl = abs(lv - $prev)
  end
  if dl > $step_max
    set step_max = "$&dl"
  end
  if $after > 0
    if dl > $step_td
      set step_td = "$&dl"
    end
  end
  set after = 0
  if e < $err_td
    set err_td = "$&e"
    set best_td = $code
    set step_td = "$&dl"
    set after = 1
  end
  set prev = "$&lv"
  set l1_td{$code} = "$&lv"
end
alterparam td = 16
alterparam lvl = 2
set best_tu = 16
set err_tu = 1
set step_tu = 0
set after = 0
set prev = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam tu = $code
  reset
  op
  let lv = v(pad)*1000
  let e = abs(v(pad) - 2*v(vddq)/3)
  let dl = 0
  if $code > 0
    let dl = abs(lv - $prev)
  end
  if dl > $step_max
    set step_max = "$&dl"
  end
  if $after > 0
    if dl > $step_tu
      set step_tu = "$&dl"
    end
  end
  set after = 0
  if e < $err_tu
    set err_tu = "$&e"
    set best_tu = $code
    set step_tu = "$&dl"
    set after = 1
  end
  set prev = "$&lv"
  set l2_tu{$code} = "$&lv"
end
alterparam tu = 16
foreach code 0 31
  alterparam tf = $code
  foreach level 1 2
    alterparam lvl = $level
    reset
    op
    let lv = v(pad)*1000
    echo "level{$level}_tf{$code}_mv = $&lv"
  end
end
echo "level1_code0_mv = $l1_td0"
echo "level1_code16_mv = $l1_td16"
echo "level1_code31_mv = $l1_td31"
echo "level2_code0_mv = $l2_tu0"
echo "level2_code16_mv = $l2_tu16"
echo "level2_code31_mv = $l2_tu31"

* Code 0 and code 31 must each put the level well beyond its target on both sides, so
* the margins are the smaller distance past the target over both levels.
let target1 = $vq*1000/3
let target2 = $vq*2000/3
let below = min(target1 - $l1_td31, target2 - $l2_tu0)
let above = min($l1_td0 - target1, $l2_tu31 - target2)
echo "trim_margin_low_mv = $&below"
echo "trim_margin_high_mv = $&above"
let lsb_td = ($l1_td31 - $l1_td0)/31
let lsb_tu = ($l2_tu31 - $l2_tu0)/31
let step_trimmed = max($step_td, $step_tu)
echo "lsb_td_mv = $&lsb_td"
echo "lsb_tu_mv = $&lsb_tu"
echo "trim_step_max_mv = $step_max"
echo "trim_step_trimmed_mv = $&step_trimmed"

* TRIMMED LEVELS AND OUTPUT RESISTANCE
alterparam tf = 16
alterparam td = $best_td
alterparam tu = $best_tu
set rmin = 1e9
set rmax = 0
foreach level 0 1 2 3
  alterparam lvl = $level
  reset
  op
  let lv = v(pad)*1000
  let iq = -i(vddq)*1000
  set tlv{$level} = "$&lv"
  echo "level{$level}_trimmed_mv = $&lv"
  echo "iddq_level{$level}_trimmed_ma = $&iq"
  ac lin 1 1k 1k
  let r = mag(v(pad))
  echo "rout_l{$level}_trimmed_ohm = $&r"
  if r < $rmin
    set rmin = "$&r"
  end
  if r > $rmax
    set rmax = "$&r"
  end
end
let spread = ($rmax/$rmin - 1)*100
echo "rout_spread_trimmed_pct = $&spread"
let lower = $tlv1 - $tlv0
let middle = $tlv2 - $tlv1
let upper = $tlv3 - $tlv2
let rlm = min(lower, min(middle, upper)) / max(lower, max(middle, upper))
echo "td_trimmed = $best_td"
echo "tu_trimmed = $best_tu"
echo "rlm_trimmed = $&rlm"
.endc
.end
