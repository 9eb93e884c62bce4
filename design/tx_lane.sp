.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ph0 ph90 ph180 ph270 rst tu0 tu1 tu2 tu3 tu4 td0 td1 td2 td3 td4 tf0 tf1 tf2 tf3 tf4 ck250 pad cal_clock cal_select cal_swap cal_decision cal_valid vdd vddq vss
Xretimer d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ph0 ph90 ph270 rst ck250 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss retimer
Xencoder q0 q1 q2 q3 q4 q5 q6 q7 h0 m0 l0 h1 m1 l1 h2 m2 l2 h3 m3 l3 vdd vss encoder
Xmux_h h0 h1 h2 h3 ph0 ph90 ph180 ph270 h vdd vss mux4
Xmux_m m0 m1 m2 m3 ph0 ph90 ph180 ph270 m vdd vss mux4
Xmux_l l0 l1 l2 l3 ph0 ph90 ph180 ph270 l vdd vss mux4
Xpredriver h m l tu0 tu1 tu2 tu3 tu4 td0 td1 td2 td3 td4 tf0 tf1 tf2 tf3 tf4 hp0 hp1 hp2 hp3 hp4 hp5 hn0 hn1 hn2 hn3 hn4 hn5 mp0 mp1 mp2 mp3 mp4 mp5 mn0 mn1 mn2 mn3 mn4 mn5 lp0 lp1 lp2 lp3 lp4 lp5 ln0 ln1 ln2 ln3 ln4 ln5 vdd vss predriver
Xdriver hp0 hp1 hp2 hp3 hp4 hp5 hn0 hn1 hn2 hn3 hn4 hn5 mp0 mp1 mp2 mp3 mp4 mp5 mn0 mn1 mn2 mn3 mn4 mn5 lp0 lp1 lp2 lp3 lp4 lp5 ln0 ln1 ln2 ln3 ln4 ln5 pad vddq vss driver
Xpad pad vddq vss pad

* CALIBRATION
Xtx_ladder tap1 tap2 vddq vss tx_ladder
Xcal_comparator pad tap1 tap2 cal_clock cal_select cal_swap cal_decision cal_valid vdd vss cal_comparator

* wire estimates
* phases run about 60 um across the retimer and three muxes
Cw_ph0 ph0 vss 8f
Cw_ph90 ph90 vss 8f
Cw_ph180 ph180 vss 8f
Cw_ph270 ph270 vss 8f
* mux outputs to the predriver, about 30 um
Cw_h h vss 4f
Cw_m m vss 4f
Cw_l l vss 4f
* route from the driver's edge to the bump, about 50 um; the drains' own bus is in the driver
Cw_pad pad vss 10f
* calibration controls and results to the logic's edge, about 60 um
Cw_cal_clock cal_clock vss 10f
Cw_cal_select cal_select vss 10f
Cw_cal_swap cal_swap vss 10f
Cw_cal_decision cal_decision vss 10f
Cw_cal_valid cal_valid vss 10f
.ends tx_lane
