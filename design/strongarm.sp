.subckt strongarm inp inn clk q qb vdd vss

* CLOCK
XMPCK clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switches 16 um of tail and four reset gates in about 30 ps
XMNCK clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR AND TAIL
XMPT tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide so the pair sees nearly all of VDD at the 0.5 V threshold
XMPIP xb inp tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 4 um2 per side for a 4.1 mV pair offset sigma, short L for current
XMPIN x inn tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 4 um2 per side for a 4.1 mV pair offset sigma, short L for current

* TURN-ON CHARGE
* The pair's channel forms just after the resets let go of x and xb, and the model draws 40%
* of that charge from the drains, which took x and xb 0.27 V below ground. The tail rises at
* the same moment, so a small capacitor from the tail supplies the charge instead.
XCTX tail x sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5  $ 4.5 fF keeps x above -50 mV at every corner, for about 20 ps of decision
XCTXB tail xb sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* LATCH
XMPLP yb y xb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ passes the pair current to y without a large drop
XMPLN y yb x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNLP yb y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ regeneration; kept at half the PMOS to limit the y load
XMNLN y yb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
XMNRX x clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: reset has the whole low phase
XMNRXB xb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNRY y clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNRYB yb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR LATCH
XMPS sb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ skewed to the falling edge that sets the latch
XMNS sb y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR rb yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR rb yb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPQ1 q sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the demux capture input and the wire
XMPQ2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNQ1 q sb nq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNQ2 nq qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPQB1 qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPQB2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNQB1 qb rb nqb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNQB2 nqb q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STACK HOLDERS
* Once set, nq floats between two off devices and the falling qb drove it 0.2 V below ground.
* The holder grounds it while y is high, the only time the upper device is off.
XMNHQ nq y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: only holds a floating node
XMNHQB nqb yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends strongarm
