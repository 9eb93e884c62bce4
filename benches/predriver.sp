Predriver edges and pull-up/pull-down overlap into the driver gates
.param tu=31 td=31 tf=31
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
* own supply, so that its current is the predriver's alone
Vdd_pre vdd_pre 0 {vdd}

* TRIM CODES
* every leg enabled, so every output switches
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

* SOURCE
* a mux4-sized output inverter per stream, toggling every UI, behind a shaping inverter
* that gives its input a gate's edge rather than the source's
Vsrc src_in 0 pulse({vdd} 0 0.5n 50p 50p 450p 1n)
XS0N src src_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0P src src_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN hs src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP hs src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vhsense hs h 0
XMN ms src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP ms src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmsense ms m 0
XLN ls src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP ls src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vlsense ls l 0

* DEVICE UNDER TEST
Xpre h m l tu0 tu1 tu2 tu3 tu4 td0 td1 td2 td3 td4 tf0 tf1 tf2 tf3 tf4
+ hp0 hp1 hp2 hp3 hp4 hp5 hn0 hn1 hn2 hn3 hn4 hn5 mp0 mp1 mp2 mp3 mp4 mp5 mn0 mn1 mn2 mn3 mn4 mn5
+ lp0 lp1 lp2 lp3 lp4 lp5 ln0 ln1 ln2 ln3 ln4 ln5 vdd_pre 0 predriver

* LOAD
Xdrv hp0 hp1 hp2 hp3 hp4 hp5 hn0 hn1 hn2 hn3 hn4 hn5 mp0 mp1 mp2 mp3 mp4 mp5 mn0 mn1 mn2 mn3 mn4 mn5
+ lp0 lp1 lp2 lp3 lp4 lp5 ln0 ln1 ln2 ln3 ln4 ln5 pad vddq 0 driver
Xpad pad vddq 0 pad
* data line d of the interposer channel, quiet neighbours held by 50 ohm at the near end,
* receiver pad and twelve slicer input pairs (16/0.25 PMOS each) at the far end
Xchannel agg_a pad agg_b ckp ckn far_a rxd far_b ckp_far ckn_far 0 channel
Ragg_a agg_a 0 50
Ragg_b agg_b 0 50
Rckp ckp 0 50
Rckn ckn 0 50
Xpad_rx rxd vddq 0 pad
XSLICERS vdd rxd vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=0.25 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58

.control
tran 2p 3.2n
write nodes.raw
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
let half = 0.5*v(vdd)[0]
let puoff = v(vddq)[0] + 0.4
* EDGES, 10 to 90% of VDD, second cycle
meas tran hp0_rise trig v(hp0) val=$&lo rise=2 targ v(hp0) val=$&hi rise=2
meas tran hp0_fall trig v(hp0) val=$&hi fall=2 targ v(hp0) val=$&lo fall=2
meas tran hn0_rise trig v(hn0) val=$&lo rise=2 targ v(hn0) val=$&hi rise=2
meas tran hn0_fall trig v(hn0) val=$&hi fall=2 targ v(hn0) val=$&lo fall=2
meas tran mp0_rise trig v(mp0) val=$&lo rise=2 targ v(mp0) val=$&hi rise=2
meas tran mn0_fall trig v(mn0) val=$&hi fall=2 targ v(mn0) val=$&lo fall=2
meas tran hp5_rise trig v(hp5) val=$&lo rise=2 targ v(hp5) val=$&hi rise=2
meas tran hp5_fall trig v(hp5) val=$&hi fall=2 targ v(hp5) val=$&lo fall=2
meas tran hn5_rise trig v(hn5) val=$&lo rise=2 targ v(hn5) val=$&hi rise=2
meas tran hn5_fall trig v(hn5) val=$&hi fall=2 targ v(hn5) val=$&lo fall=2
meas tran hp1_rise trig v(hp1) val=$&lo rise=2 targ v(hp1) val=$&hi rise=2
meas tran hp1_fall trig v(hp1) val=$&hi fall=2 targ v(hp1) val=$&lo fall=2
meas tran hn1_rise trig v(hn1) val=$&lo rise=2 targ v(hn1) val=$&hi rise=2
meas tran hn1_fall trig v(hn1) val=$&hi fall=2 targ v(hn1) val=$&lo fall=2
meas tran hp3_rise trig v(hp3) val=$&lo rise=2 targ v(hp3) val=$&hi rise=2
meas tran hn3_fall trig v(hn3) val=$&hi fall=2 targ v(hn3) val=$&lo fall=2

* DELAY AND P/N SKEW AT 50%
meas tran delay_rise trig v(h) val=$&half rise=2 targ v(hp0) val=$&half rise=2
meas tran delay_fall trig v(h) val=$&half fall=2 targ v(hp0) val=$&half fall=2
meas tran t_hp0_up when v(hp0)=$&half rise=2
meas tran t_hn0_down when v(hn0)=$&half fall=2
meas tran t_hp0_down when v(hp0)=$&half fall=2
meas tran t_hn0_up when v(hn0)=$&half rise=2

* OVERLAP
* A pull-down is on above 0.4 V of gate; a pull-up is on above 0.4 V over the pad, taken at
* 0.4 V on the rising pad and at VDDQ + 0.4 V on the falling pad. Positive is overlap.
meas tran t_pu_on when v(hp0)=0.4 rise=2
meas tran t_pd_off when v(hn0)=0.4 fall=2
meas tran t_pu_off when v(hp0)=$&puoff fall=2
meas tran t_pd_on when v(hn0)=0.4 rise=2

* INPUT CHARGE OF h over one rising edge
meas tran q_h_rise integ i(vhsense) from=1.95n to=2.45n

* SUPPLY POWER
* Two whole periods, in which each of the three segments switches four times. The energy of
* one segment edge scales the power to random symbols, where H, M and L switch in 3/8, 1/2
* and 3/8 of the UI at 2 GBd. With every leg enabled here, both are upper bounds.
meas tran i_pre avg i(vdd_pre) from=1n to=3n

* FIGURES
let ps = 1e12
let hp0_rise = hp0_rise*ps
let hp0_fall = hp0_fall*ps
let hn0_rise = hn0_rise*ps
let hn0_fall = hn0_fall*ps
let mp0_rise = mp0_rise*ps
let mn0_fall = mn0_fall*ps
let hp5_rise = hp5_rise*ps
let hp5_fall = hp5_fall*ps
let hn5_rise = hn5_rise*ps
let hn5_fall = hn5_fall*ps
let hp1_rise = hp1_rise*ps
let hp1_fall = hp1_fall*ps
let hn1_rise = hn1_rise*ps
let hn1_fall = hn1_fall*ps
let hp3_rise = hp3_rise*ps
let hn3_fall = hn3_fall*ps
let delay_rise = delay_rise*ps
let delay_fall = delay_fall*ps
let skew_rise = (t_hp0_up - t_hn0_down)*ps
let skew_fall = (t_hn0_up - t_hp0_down)*ps
let overlap_rise = (t_pd_off - t_pu_on)*ps
let overlap_fall = (t_pu_off - t_pd_on)*ps
let cin_h_ff = q_h_rise/v(vdd)[0]*1e15
let power_mw = -i_pre*v(vdd)[0]*1e3
let edge_pj = -i_pre*v(vdd)[0]*2e-9/12*1e12
let random_mw = edge_pj*1.25*2e9*1e-9
echo "hp0_rise_ps = $&hp0_rise"
echo "hp0_fall_ps = $&hp0_fall"
echo "hn0_rise_ps = $&hn0_rise"
echo "hn0_fall_ps = $&hn0_fall"
echo "mp0_rise_ps = $&mp0_rise"
echo "mn0_fall_ps = $&mn0_fall"
echo "hp5_rise_ps = $&hp5_rise"
echo "hp5_fall_ps = $&hp5_fall"
echo "hn5_rise_ps = $&hn5_rise"
echo "hn5_fall_ps = $&hn5_fall"
echo "hp1_rise_ps = $&hp1_rise"
echo "hp1_fall_ps = $&hp1_fall"
echo "hn1_rise_ps = $&hn1_rise"
echo "hn1_fall_ps = $&hn1_fall"
echo "hp3_rise_ps = $&hp3_rise"
echo "hn3_fall_ps = $&hn3_fall"
echo "delay_rise_ps = $&delay_rise"
echo "delay_fall_ps = $&delay_fall"
echo "pn_skew_rise_ps = $&skew_rise"
echo "pn_skew_fall_ps = $&skew_fall"
echo "overlap_rise_ps = $&overlap_rise"
echo "overlap_fall_ps = $&overlap_fall"
echo "cin_h_ff = $&cin_h_ff"
echo "predriver_power_mw = $&power_mw"
echo "predriver_energy_per_edge_pj = $&edge_pj"
echo "predriver_power_random_mw = $&random_mw"
.endc
.end
