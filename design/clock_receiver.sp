.subckt clock_receiver inp inn out vdd vss

* BIAS
XMB bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long L so the mirror tracks the tail
XRB bias vss vss sky130_fd_pr__res_high_po_0p35 l=16  $ 17.8k body plus 1.2k heads, about 17 uA at tt

* INPUT PAIR
XMT tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4x the reference current, steered by the pair
XM1 mirror inp tail tail sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ under 3 fF per pad, fully switched by the 0.6 V swing
XM2 amp inn tail tail sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM3 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small gate keeps the mirror node fast
XM4 amp mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GAIN STAGES
* The first inverter has equal widths, so its trip point sits low. That makes up for the mirror,
* which lets amp fall later than it rises, and centres the duty cycle at every corner.
XMN5 stage amp vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP5 stage amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ keeps the load on amp near 5 fF
XMN6 out stage vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ about 30 ps edges at tt, because faster ones lift the line's first node over 0.1 V above vdd
XMP6 out stage vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends clock_receiver
