.subckt spine_load in vdd vss
* Each receiver drives its own line's first inverter (0.84/2.2 um) over about 20 um (3 fF). That
* inverter's output carries four unit plates and the second stage, about 15 fF.
Cw_in in vss 3f
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
Cout out vss 15f
.ends spine_load

.subckt clock_spine ckp ckn vdd vss

* The clock pads sit between lanes 7 and 8, so the spine leaves them in two branches, one past
* eight lanes and one past the other seven. Lanes are taken on a 100 um pitch, the length of the
* receive lane's slicer bus, with the spine on met3 at 1 um: about 5 ohm and 17 fF a pitch on
* each line. The first receiver of a branch is half a pitch from the pads.

* BRANCH A, EIGHT LANES
Rpa1 ckp pa1 2.5  $ 50 um
Cpa1 pa1 vss 8.5f
Rna1 ckn na1 2.5
Cna1 na1 vss 8.5f
Rpa2 pa1 pa2 5  $ 100 um
Cpa2 pa2 vss 17f
Rna2 na1 na2 5
Cna2 na2 vss 17f
Rpa3 pa2 pa3 5
Cpa3 pa3 vss 17f
Rna3 na2 na3 5
Cna3 na3 vss 17f
Rpa4 pa3 pa4 5
Cpa4 pa4 vss 17f
Rna4 na3 na4 5
Cna4 na4 vss 17f
Rpa5 pa4 pa5 5
Cpa5 pa5 vss 17f
Rna5 na4 na5 5
Cna5 na5 vss 17f
Rpa6 pa5 pa6 5
Cpa6 pa6 vss 17f
Rna6 na5 na6 5
Cna6 na6 vss 17f
Rpa7 pa6 pa7 5
Cpa7 pa7 vss 17f
Rna7 na6 na7 5
Cna7 na7 vss 17f
Rpa8 pa7 pa8 5
Cpa8 pa8 vss 17f
Rna8 na7 na8 5
Cna8 na8 vss 17f

* BRANCH B, SEVEN LANES
Rpb1 ckp pb1 2.5  $ 50 um
Cpb1 pb1 vss 8.5f
Rnb1 ckn nb1 2.5
Cnb1 nb1 vss 8.5f
Rpb2 pb1 pb2 5  $ 100 um
Cpb2 pb2 vss 17f
Rnb2 nb1 nb2 5
Cnb2 nb2 vss 17f
Rpb3 pb2 pb3 5
Cpb3 pb3 vss 17f
Rnb3 nb2 nb3 5
Cnb3 nb3 vss 17f
Rpb4 pb3 pb4 5
Cpb4 pb4 vss 17f
Rnb4 nb3 nb4 5
Cnb4 nb4 vss 17f
Rpb5 pb4 pb5 5
Cpb5 pb5 vss 17f
Rnb5 nb4 nb5 5
Cnb5 nb5 vss 17f
Rpb6 pb5 pb6 5
Cpb6 pb6 vss 17f
Rnb6 nb5 nb6 5
Cnb6 nb6 vss 17f
Rpb7 pb6 pb7 5
Cpb7 pb7 vss 17f
Rnb7 nb6 nb7 5
Cnb7 nb7 vss 17f

* RECEIVERS
Xrx_a1 pa1 na1 cka1 vdd vss clock_receiver
Xrx_a2 pa2 na2 cka2 vdd vss clock_receiver
Xrx_a3 pa3 na3 cka3 vdd vss clock_receiver
Xrx_a4 pa4 na4 cka4 vdd vss clock_receiver
Xrx_a5 pa5 na5 cka5 vdd vss clock_receiver
Xrx_a6 pa6 na6 cka6 vdd vss clock_receiver
Xrx_a7 pa7 na7 cka7 vdd vss clock_receiver
Xrx_a8 pa8 na8 cka8 vdd vss clock_receiver
Xrx_b1 pb1 nb1 ckb1 vdd vss clock_receiver
Xrx_b2 pb2 nb2 ckb2 vdd vss clock_receiver
Xrx_b3 pb3 nb3 ckb3 vdd vss clock_receiver
Xrx_b4 pb4 nb4 ckb4 vdd vss clock_receiver
Xrx_b5 pb5 nb5 ckb5 vdd vss clock_receiver
Xrx_b6 pb6 nb6 ckb6 vdd vss clock_receiver
Xrx_b7 pb7 nb7 ckb7 vdd vss clock_receiver

* DELAY LINE INPUT LOADS
Xload_a1 cka1 vdd vss spine_load
Xload_a2 cka2 vdd vss spine_load
Xload_a3 cka3 vdd vss spine_load
Xload_a4 cka4 vdd vss spine_load
Xload_a5 cka5 vdd vss spine_load
Xload_a6 cka6 vdd vss spine_load
Xload_a7 cka7 vdd vss spine_load
Xload_a8 cka8 vdd vss spine_load
Xload_b1 ckb1 vdd vss spine_load
Xload_b2 ckb2 vdd vss spine_load
Xload_b3 ckb3 vdd vss spine_load
Xload_b4 ckb4 vdd vss spine_load
Xload_b5 ckb5 vdd vss spine_load
Xload_b6 ckb6 vdd vss spine_load
Xload_b7 ckb7 vdd vss spine_load
.ends clock_spine
