.subckt encoder q0 q1 q2 q3 q4 q5 q6 q7 h0 m0 l0 h1 m1 l1 h2 m2 l2 h3 m3 l3 vdd vss

* hb and lb are a NAND and a NOR whose pass devices pull through the other bit inverted,
* so there is no series stack and no floating node. H and L have their own inverted bits,
* each strong only in the direction it conducts, so the idle edge stays slow. Each pass
* pair is mirrored, so b0 and b1 see the same gates.

* SYMBOL 0
XMQH0N qh0 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7  $ H source, strong only when pulling down
XMQH0P qh0 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMH0N mh0 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMMH0P mh0 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQL0N ql0 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L source, strong only when pulling up
XMQL0P ql0 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMML0N ml0 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMML0P ml0 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN0A hb0 q1 qh0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ low only when both bits are high, sets h rise
XMHN0B hb0 q0 mh0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHP0A hb0 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sets h fall
XMHP0B hb0 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH0N h0 hb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one mux4 data input
XMH0P h0 hb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMLP0A lb0 q1 ql0 vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5  $ high only when both bits are low, sets l fall
XMLP0B lb0 q0 ml0 vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
XMLN0A lb0 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ sets l rise
XMLN0B lb0 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML0N l0 lb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML0P l0 lb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMMA0N ma0 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 nf=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46  $ M has its own first inverter, sized so m keeps within 4 ps of h and l at each corner
XMMA0P ma0 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.43 l=0.15 nf=1 ad=0.1247 as=0.1247 pd=1.44 ps=1.44
XMM0N m0 ma0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMM0P m0 ma0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMQG0N vss q0 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 nf=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46  $ gate load on b0 for the M inverter on b1
XMQG0P vdd q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.43 l=0.15 nf=1 ad=0.1247 as=0.1247 pd=1.44 ps=1.44

* SYMBOL 1
XMQH1N qh1 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMQH1P qh1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMH1N mh1 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMMH1P mh1 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQL1N ql1 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQL1P ql1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMML1N ml1 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMML1P ml1 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN1A hb1 q3 qh1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN1B hb1 q2 mh1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHP1A hb1 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHP1B hb1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH1N h1 hb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMH1P h1 hb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMLP1A lb1 q3 ql1 vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
XMLP1B lb1 q2 ml1 vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
XMLN1A lb1 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLN1B lb1 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML1N l1 lb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML1P l1 lb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMMA1N ma1 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 nf=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
XMMA1P ma1 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.43 l=0.15 nf=1 ad=0.1247 as=0.1247 pd=1.44 ps=1.44
XMM1N m1 ma1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMM1P m1 ma1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMQG1N vss q2 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 nf=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
XMQG1P vdd q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.43 l=0.15 nf=1 ad=0.1247 as=0.1247 pd=1.44 ps=1.44

* SYMBOL 2
XMQH2N qh2 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMQH2P qh2 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMH2N mh2 q5 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMMH2P mh2 q5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQL2N ql2 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQL2P ql2 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMML2N ml2 q5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMML2P ml2 q5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN2A hb2 q5 qh2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN2B hb2 q4 mh2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHP2A hb2 q5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHP2B hb2 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH2N h2 hb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMH2P h2 hb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMLP2A lb2 q5 ql2 vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
XMLP2B lb2 q4 ml2 vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
XMLN2A lb2 q5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLN2B lb2 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML2N l2 lb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML2P l2 lb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMMA2N ma2 q5 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 nf=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
XMMA2P ma2 q5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.43 l=0.15 nf=1 ad=0.1247 as=0.1247 pd=1.44 ps=1.44
XMM2N m2 ma2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMM2P m2 ma2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMQG2N vss q4 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 nf=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
XMQG2P vdd q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.43 l=0.15 nf=1 ad=0.1247 as=0.1247 pd=1.44 ps=1.44

* SYMBOL 3
XMQH3N qh3 q6 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMQH3P qh3 q6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMH3N mh3 q7 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMMH3P mh3 q7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQL3N ql3 q6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQL3P ql3 q6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMML3N ml3 q7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMML3P ml3 q7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN3A hb3 q7 qh3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN3B hb3 q6 mh3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHP3A hb3 q7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHP3B hb3 q6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH3N h3 hb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMH3P h3 hb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMLP3A lb3 q7 ql3 vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
XMLP3B lb3 q6 ml3 vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
XMLN3A lb3 q7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLN3B lb3 q6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML3N l3 lb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML3P l3 lb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMMA3N ma3 q7 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 nf=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
XMMA3P ma3 q7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.43 l=0.15 nf=1 ad=0.1247 as=0.1247 pd=1.44 ps=1.44
XMM3N m3 ma3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMM3P m3 ma3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMQG3N vss q6 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 nf=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
XMQG3P vdd q6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.43 l=0.15 nf=1 ad=0.1247 as=0.1247 pd=1.44 ps=1.44

.ends
