.subckt strongarm inp inn clk q qb vdd vss

* CLOCK
XMPCK clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small, because its Miller charge lifted clkb 104 mV above VDD once the tail was 8 um
XMNCK clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR AND TAIL
XMPT tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ limits the pair's overdrive at the low threshold, where the latch offset counted most
XMPIP xb inp tail vdd sky130_fd_pr__pfet_01v8 w=19 l=0.25 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58  $ 4.75 um2 per side for 3.8 mV of pair offset sigma, within 20% more input capacitance
XMPIN x inn tail vdd sky130_fd_pr__pfet_01v8 w=19 l=0.25 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58  $ 4.75 um2 per side for 3.8 mV of pair offset sigma, within 20% more input capacitance

* TURN-ON CHARGE
* The pair's channel forms just after the resets let go of x and xb, and the model draws 40%
* of that charge from the drains, which took x and xb 0.27 V below ground. The tail rises at
* the same moment, so a small capacitor from the tail supplies the charge instead.
XCTX tail x sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5  $ 4.5 fF keeps x above -50 mV at every corner, for about 20 ps of decision
XCTXB tail xb sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* LATCH
XMPLP yb y xb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ the largest offset term at the low threshold, so twice the area; a longer L raised it
XMPLN y yb x vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNLP yb y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ regeneration; a wider one slowed the decision at ss, and its offset counts 0.03 of the pair's
XMNLN y yb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
XMNRX x clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: reset has the whole low phase
XMNRXB xb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNRY y clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNRYB yb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR LATCH
XMPS sb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ skewed to the falling edge that sets the latch
XMNS sb y vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPR rb yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR rb yb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPQ1 q sb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the demux capture input and the wire; wider because the SR stages took 220 ps of the decision at ss
XMPQ2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNQ1 q sb nq vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ only the upper device grows: a wider XMNQ2 drove nq 103 mV below ground at ff
XMNQ2 nq qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPQB1 qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPQB2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNQB1 qb rb nqb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNQB2 nqb q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STACK HOLDERS
* Once set, nq floats between two off devices and the falling qb drove it 0.2 V below ground.
* The holder grounds it while y is high, the only time the upper device is off.
XMNHQ nq y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: only holds a floating node
XMNHQB nqb yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends strongarm
