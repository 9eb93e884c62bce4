.subckt predriver h m l tu0 tu1 tu2 tu3 tu4 td0 td1 td2 td3 td4 tf0 tf1 tf2 tf3 tf4 hp0 hp1 hp2 hp3 hp4 hp5 hn0 hn1 hn2 hn3 hn4 hn5 mp0 mp1 mp2 mp3 mp4 mp5 mn0 mn1 mn2 mn3 mn4 mn5 lp0 lp1 lp2 lp3 lp4 lp5 ln0 ln1 ln2 ln3 ln4 ln5 vdd vss

* Each leg gate is a NAND of its branch and its trim bit, followed by an inverter sized
* to the leg. The main leg's NAND has its enable tied to VDD so that it sees the delay of
* the trim legs. The trim bits are static, so they drive the NAND enables directly.
* Leg inverters are skewed towards the NMOS, so each leg turns off faster than it turns on
* and the pull-up and pull-down of a segment do not conduct together.
* Bits 0 to 2 keep small leg inverters. A larger one couples its input edge through the
* gate-drain overlap into the small leg gate and lifts it towards 100 mV above VDD.

* H SEGMENT
* input 2/4: about 7 fF on the stream
XMNHIN h_b h vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPHIN h_b h vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-up branch inverter, 3.6/5.3: its weak rise holds the pull-up turn-on back
XMNHPB h_pu h_b vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XMPHPB h_pu h_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.3 l=0.15 nf=1 ad=1.537 as=1.537 pd=11.18 ps=11.18
* always-on pass gate in place of an inverter, so that both branches have the same delay
XMNHTG h_b vdd h_pd vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMPHTG h_b vss h_pd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
* pull-up legs: about 0.75/0.68 um of leg inverter a driver finger
XMPHP0A hp0_b h_pu vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ main leg
XMPHP0E hp0_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNHP0A hp0_b h_pu hp0_b_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNHP0E hp0_b_s vdd vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNHP0 hp0 hp0_b vss vss sky130_fd_pr__nfet_01v8 w=9.4 l=0.15 nf=1 ad=2.726 as=2.726 pd=19.38 ps=19.38
XMPHP0 hp0 hp0_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.2 l=0.15 nf=1 ad=2.378 as=2.378 pd=16.98 ps=16.98
XMPHP1A hp1_b h_pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ bit 0, 1 finger
XMPHP1E hp1_b tf0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNHP1A hp1_b h_pu hp1_b_s vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNHP1E hp1_b_s tf0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNHP1 hp1 hp1_b vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMPHP1 hp1 hp1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.94 l=0.15 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
XMPHP2A hp2_b h_pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ bit 1, 2 fingers
XMPHP2E hp2_b tf1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNHP2A hp2_b h_pu hp2_b_s vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNHP2E hp2_b_s tf1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNHP2 hp2 hp2_b vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMPHP2 hp2 hp2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPHP3A hp3_b h_pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ bit 2, 4 fingers
XMPHP3E hp3_b tf2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNHP3A hp3_b h_pu hp3_b_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNHP3E hp3_b_s tf2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNHP3 hp3 hp3_b vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMPHP3 hp3 hp3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMPHP4A hp4_b h_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ bit 3, 8 fingers
XMPHP4E hp4_b tf3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNHP4A hp4_b h_pu hp4_b_s vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNHP4E hp4_b_s tf3 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNHP4 hp4 hp4_b vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=0.15 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
XMPHP4 hp4 hp4_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPHP5A hp5_b h_pu vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ bit 4, 16 fingers
XMPHP5E hp5_b tf4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNHP5A hp5_b h_pu hp5_b_s vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNHP5E hp5_b_s tf4 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNHP5 hp5 hp5_b vss vss sky130_fd_pr__nfet_01v8 w=11.8 l=0.15 nf=1 ad=3.422 as=3.422 pd=24.18 ps=24.18
XMPHP5 hp5 hp5_b vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
* pull-down legs: about 0.65/0.75 um of leg inverter a driver finger
XMPHN0A hn0_b h_pd vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ main leg
XMPHN0E hn0_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNHN0A hn0_b h_pd hn0_b_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNHN0E hn0_b_s vdd vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNHN0 hn0 hn0_b vss vss sky130_fd_pr__nfet_01v8 w=7.9 l=0.15 nf=1 ad=2.291 as=2.291 pd=16.38 ps=16.38
XMPHN0 hn0 hn0_b vdd vdd sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 nf=1 ad=2.668 as=2.668 pd=18.98 ps=18.98
XMPHN1A hn1_b h_pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ bit 0, 1 finger
XMPHN1E hn1_b tf0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNHN1A hn1_b h_pd hn1_b_s vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNHN1E hn1_b_s tf0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNHN1 hn1 hn1_b vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMPHN1 hn1 hn1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.94 l=0.15 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
XMPHN2A hn2_b h_pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ bit 1, 2 fingers
XMPHN2E hn2_b tf1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNHN2A hn2_b h_pd hn2_b_s vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNHN2E hn2_b_s tf1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNHN2 hn2 hn2_b vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMPHN2 hn2 hn2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPHN3A hn3_b h_pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ bit 2, 4 fingers
XMPHN3E hn3_b tf2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNHN3A hn3_b h_pd hn3_b_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNHN3E hn3_b_s tf2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNHN3 hn3 hn3_b vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMPHN3 hn3 hn3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMPHN4A hn4_b h_pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ bit 3, 8 fingers
XMPHN4E hn4_b tf3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNHN4A hn4_b h_pd hn4_b_s vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNHN4E hn4_b_s tf3 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNHN4 hn4 hn4_b vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMPHN4 hn4 hn4_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPHN5A hn5_b h_pd vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ bit 4, 16 fingers
XMPHN5E hn5_b tf4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNHN5A hn5_b h_pd hn5_b_s vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNHN5E hn5_b_s tf4 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNHN5 hn5 hn5_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPHN5 hn5 hn5_b vdd vdd sky130_fd_pr__pfet_01v8 w=11.8 l=0.15 nf=1 ad=3.422 as=3.422 pd=24.18 ps=24.18
* wire estimates: each branch runs past six NAND gates, about 30 um, and each leg
* gate about 15 um to the driver
Cw_h_pu h_pu vss 3f
Cw_h_pd h_pd vss 3f
Cw_hp0 hp0 vss 2f
Cw_hp1 hp1 vss 2f
Cw_hp2 hp2 vss 2f
Cw_hp3 hp3 vss 2f
Cw_hp4 hp4 vss 2f
Cw_hp5 hp5 vss 2f
Cw_hn0 hn0 vss 2f
Cw_hn1 hn1 vss 2f
Cw_hn2 hn2 vss 2f
Cw_hn3 hn3 vss 2f
Cw_hn4 hn4 vss 2f
Cw_hn5 hn5 vss 2f

* M SEGMENT
* sized as the H segment
XMNMIN m_b m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPMIN m_b m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMPB m_pu m_b vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XMPMPB m_pu m_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.3 l=0.15 nf=1 ad=1.537 as=1.537 pd=11.18 ps=11.18
XMNMTG m_b vdd m_pd vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMPMTG m_b vss m_pd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
* pull-up legs, trim tu
XMPMP0A mp0_b m_pu vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMPMP0E mp0_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNMP0A mp0_b m_pu mp0_b_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNMP0E mp0_b_s vdd vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNMP0 mp0 mp0_b vss vss sky130_fd_pr__nfet_01v8 w=9.4 l=0.15 nf=1 ad=2.726 as=2.726 pd=19.38 ps=19.38
XMPMP0 mp0 mp0_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.2 l=0.15 nf=1 ad=2.378 as=2.378 pd=16.98 ps=16.98
XMPMP1A mp1_b m_pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMPMP1E mp1_b tu0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNMP1A mp1_b m_pu mp1_b_s vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNMP1E mp1_b_s tu0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNMP1 mp1 mp1_b vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMPMP1 mp1 mp1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.94 l=0.15 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
XMPMP2A mp2_b m_pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMPMP2E mp2_b tu1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNMP2A mp2_b m_pu mp2_b_s vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNMP2E mp2_b_s tu1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNMP2 mp2 mp2_b vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMPMP2 mp2 mp2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPMP3A mp3_b m_pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPMP3E mp3_b tu2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNMP3A mp3_b m_pu mp3_b_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNMP3E mp3_b_s tu2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNMP3 mp3 mp3_b vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMPMP3 mp3 mp3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMPMP4A mp4_b m_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMPMP4E mp4_b tu3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNMP4A mp4_b m_pu mp4_b_s vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNMP4E mp4_b_s tu3 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNMP4 mp4 mp4_b vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=0.15 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
XMPMP4 mp4 mp4_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPMP5A mp5_b m_pu vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMPMP5E mp5_b tu4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNMP5A mp5_b m_pu mp5_b_s vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNMP5E mp5_b_s tu4 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNMP5 mp5 mp5_b vss vss sky130_fd_pr__nfet_01v8 w=11.8 l=0.15 nf=1 ad=3.422 as=3.422 pd=24.18 ps=24.18
XMPMP5 mp5 mp5_b vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
* pull-down legs, trim td
XMPMN0A mn0_b m_pd vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMPMN0E mn0_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNMN0A mn0_b m_pd mn0_b_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNMN0E mn0_b_s vdd vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNMN0 mn0 mn0_b vss vss sky130_fd_pr__nfet_01v8 w=7.9 l=0.15 nf=1 ad=2.291 as=2.291 pd=16.38 ps=16.38
XMPMN0 mn0 mn0_b vdd vdd sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 nf=1 ad=2.668 as=2.668 pd=18.98 ps=18.98
XMPMN1A mn1_b m_pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMPMN1E mn1_b td0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNMN1A mn1_b m_pd mn1_b_s vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNMN1E mn1_b_s td0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNMN1 mn1 mn1_b vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMPMN1 mn1 mn1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.94 l=0.15 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
XMPMN2A mn2_b m_pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMPMN2E mn2_b td1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNMN2A mn2_b m_pd mn2_b_s vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNMN2E mn2_b_s td1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNMN2 mn2 mn2_b vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMPMN2 mn2 mn2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPMN3A mn3_b m_pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPMN3E mn3_b td2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNMN3A mn3_b m_pd mn3_b_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNMN3E mn3_b_s td2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNMN3 mn3 mn3_b vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMPMN3 mn3 mn3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMPMN4A mn4_b m_pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMPMN4E mn4_b td3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNMN4A mn4_b m_pd mn4_b_s vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNMN4E mn4_b_s td3 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNMN4 mn4 mn4_b vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMPMN4 mn4 mn4_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPMN5A mn5_b m_pd vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMPMN5E mn5_b td4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNMN5A mn5_b m_pd mn5_b_s vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNMN5E mn5_b_s td4 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNMN5 mn5 mn5_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPMN5 mn5 mn5_b vdd vdd sky130_fd_pr__pfet_01v8 w=11.8 l=0.15 nf=1 ad=3.422 as=3.422 pd=24.18 ps=24.18
* wire estimates
Cw_m_pu m_pu vss 3f
Cw_m_pd m_pd vss 3f
Cw_mp0 mp0 vss 2f
Cw_mp1 mp1 vss 2f
Cw_mp2 mp2 vss 2f
Cw_mp3 mp3 vss 2f
Cw_mp4 mp4 vss 2f
Cw_mp5 mp5 vss 2f
Cw_mn0 mn0 vss 2f
Cw_mn1 mn1 vss 2f
Cw_mn2 mn2 vss 2f
Cw_mn3 mn3 vss 2f
Cw_mn4 mn4 vss 2f
Cw_mn5 mn5 vss 2f

* L SEGMENT
* sized as the H segment
XMNLIN l_b l vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPLIN l_b l vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNLPB l_pu l_b vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XMPLPB l_pu l_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.3 l=0.15 nf=1 ad=1.537 as=1.537 pd=11.18 ps=11.18
XMNLTG l_b vdd l_pd vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMPLTG l_b vss l_pd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
* pull-up legs, trim tf
XMPLP0A lp0_b l_pu vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMPLP0E lp0_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNLP0A lp0_b l_pu lp0_b_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNLP0E lp0_b_s vdd vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNLP0 lp0 lp0_b vss vss sky130_fd_pr__nfet_01v8 w=9.4 l=0.15 nf=1 ad=2.726 as=2.726 pd=19.38 ps=19.38
XMPLP0 lp0 lp0_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.2 l=0.15 nf=1 ad=2.378 as=2.378 pd=16.98 ps=16.98
XMPLP1A lp1_b l_pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMPLP1E lp1_b tf0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNLP1A lp1_b l_pu lp1_b_s vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNLP1E lp1_b_s tf0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNLP1 lp1 lp1_b vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMPLP1 lp1 lp1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.94 l=0.15 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
XMPLP2A lp2_b l_pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMPLP2E lp2_b tf1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNLP2A lp2_b l_pu lp2_b_s vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNLP2E lp2_b_s tf1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNLP2 lp2 lp2_b vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMPLP2 lp2 lp2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPLP3A lp3_b l_pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPLP3E lp3_b tf2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNLP3A lp3_b l_pu lp3_b_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNLP3E lp3_b_s tf2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNLP3 lp3 lp3_b vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMPLP3 lp3 lp3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMPLP4A lp4_b l_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMPLP4E lp4_b tf3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNLP4A lp4_b l_pu lp4_b_s vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNLP4E lp4_b_s tf3 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNLP4 lp4 lp4_b vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=0.15 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
XMPLP4 lp4 lp4_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPLP5A lp5_b l_pu vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMPLP5E lp5_b tf4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNLP5A lp5_b l_pu lp5_b_s vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNLP5E lp5_b_s tf4 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNLP5 lp5 lp5_b vss vss sky130_fd_pr__nfet_01v8 w=11.8 l=0.15 nf=1 ad=3.422 as=3.422 pd=24.18 ps=24.18
XMPLP5 lp5 lp5_b vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
* pull-down legs, trim tf
XMPLN0A ln0_b l_pd vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMPLN0E ln0_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNLN0A ln0_b l_pd ln0_b_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNLN0E ln0_b_s vdd vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNLN0 ln0 ln0_b vss vss sky130_fd_pr__nfet_01v8 w=7.9 l=0.15 nf=1 ad=2.291 as=2.291 pd=16.38 ps=16.38
XMPLN0 ln0 ln0_b vdd vdd sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 nf=1 ad=2.668 as=2.668 pd=18.98 ps=18.98
XMPLN1A ln1_b l_pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMPLN1E ln1_b tf0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNLN1A ln1_b l_pd ln1_b_s vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNLN1E ln1_b_s tf0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNLN1 ln1 ln1_b vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMPLN1 ln1 ln1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.94 l=0.15 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
XMPLN2A ln2_b l_pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMPLN2E ln2_b tf1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNLN2A ln2_b l_pd ln2_b_s vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNLN2E ln2_b_s tf1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNLN2 ln2 ln2_b vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMPLN2 ln2 ln2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPLN3A ln3_b l_pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPLN3E ln3_b tf2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNLN3A ln3_b l_pd ln3_b_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNLN3E ln3_b_s tf2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNLN3 ln3 ln3_b vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMPLN3 ln3 ln3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMPLN4A ln4_b l_pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMPLN4E ln4_b tf3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNLN4A ln4_b l_pd ln4_b_s vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNLN4E ln4_b_s tf3 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNLN4 ln4 ln4_b vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMPLN4 ln4 ln4_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPLN5A ln5_b l_pd vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMPLN5E ln5_b tf4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNLN5A ln5_b l_pd ln5_b_s vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNLN5E ln5_b_s tf4 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNLN5 ln5 ln5_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPLN5 ln5 ln5_b vdd vdd sky130_fd_pr__pfet_01v8 w=11.8 l=0.15 nf=1 ad=3.422 as=3.422 pd=24.18 ps=24.18
* wire estimates
Cw_l_pu l_pu vss 3f
Cw_l_pd l_pd vss 3f
Cw_lp0 lp0 vss 2f
Cw_lp1 lp1 vss 2f
Cw_lp2 lp2 vss 2f
Cw_lp3 lp3 vss 2f
Cw_lp4 lp4 vss 2f
Cw_lp5 lp5 vss 2f
Cw_ln0 ln0 vss 2f
Cw_ln1 ln1 vss 2f
Cw_ln2 ln2 vss 2f
Cw_ln3 ln3 vss 2f
Cw_ln4 ln4 vss 2f
Cw_ln5 ln5 vss 2f
.ends
