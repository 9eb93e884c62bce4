.subckt lane x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 tph0 tph45 tph90 tph135 tph180 tph225 tph270 tph315 txrst tu0 tu1 tu2 tu3 tu4 td0 td1 td2 td3 td4 tf0 tf1 tf2 tf3 tf4 c0 c1 c2 c3 c4 c5 c6 rxrst agg_a agg_b far_a far_b r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 rxck250 txck250 vdd vddq vdd_spine vss
* The calibration clock, select and swap are held low as in mission mode, so the comparator's
* switches track the transmit pad and its hold capacitors load it.
Xtx x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 tph0 tph90 tph180 tph270 txrst tu0 tu1 tu2 tu3 tu4 td0 td1 td2 td3 td4 tf0 tf1 tf2 tf3 tf4 txck250 txd vss vss vss cal_decision cal_valid vdd vddq vss tx_lane
Xclock tph45 tph135 tph225 tph315 tf0 tf1 tf2 tf3 tf4 ckp_tx ckn_tx vdd vddq vss clock_forward
Xchannel agg_a txd agg_b ckp_tx ckn_tx far_a rxd far_b ckp_rx ckn_rx vss channel
Xrx rxd ckp_rx ckn_rx c0 c1 c2 c3 c4 c5 c6 rxrst r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 rxck250 vdd vddq vss rx_lane

* the other fifteen clock receivers of the module
Xspine ckp_rx ckn_rx vdd_spine vss clock_spine
.ends lane
