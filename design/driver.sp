.subckt driver hp0 hp1 hp2 hp3 hp4 hp5 hn0 hn1 hn2 hn3 hn4 hn5 mp0 mp1 mp2 mp3 mp4 mp5 mn0 mn1 mn2 mn3 mn4 mn5 lp0 lp1 lp2 lp3 lp4 lp5 ln0 ln1 ln2 ln3 ln4 ln5 out vddq vss

* The segments meet at seg and reach the pad through a poly resistor. The pad draws no DC
* current, so the resistor moves no level, but it adds the same resistance to every level
* and damps the line at ff, where the segments alone left the far end 120 mV below ground.

* A unit at code 16 is 28 identical fingers: the main leg of 12 and the 16 of trim bit 4.
* Code 0 leaves 0.43 and code 31 gives 1.54 of the unit. With identical fingers the binary
* weights need no narrow-width correction.
* L = 0.2 um keeps the middle levels further from velocity saturation than 0.15 um, so both
* err to the same side and one pull-up to pull-down ratio centres both trims.
* Fingers are separate devices (m), not nf fingers, because the kit picks its model bin by
* the total width and a narrow finger in a wide bin gets invalid parameters. Junction areas
* are half a shared strip on each side of a finger.

* H SEGMENT PULL-UP
* 1.53 um fingers: with the resistor, 52 ohm at level 3 at ss
XHP0 vddq hp0 seg vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 m=12  $ main leg, always on
XHP1 vddq hp1 seg vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82  $ trim bit 0
XHP2 vddq hp2 seg vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 m=2
XHP3 vddq hp3 seg vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 m=4
XHP4 vddq hp4 seg vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 m=8
XHP5 vddq hp5 seg vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 m=16  $ trim bit 4

* H SEGMENT PULL-DOWN
* 1.12 um fingers: the pull-up to pull-down ratio that centres both trims
XHN0 seg hn0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.2 nf=1 ad=0.1624 as=0.1624 pd=1.41 ps=1.41 m=12  $ main leg, always on
XHN1 seg hn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.2 nf=1 ad=0.1624 as=0.1624 pd=1.41 ps=1.41  $ trim bit 0
XHN2 seg hn2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.2 nf=1 ad=0.1624 as=0.1624 pd=1.41 ps=1.41 m=2
XHN3 seg hn3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.2 nf=1 ad=0.1624 as=0.1624 pd=1.41 ps=1.41 m=4
XHN4 seg hn4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.2 nf=1 ad=0.1624 as=0.1624 pd=1.41 ps=1.41 m=8
XHN5 seg hn5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.2 nf=1 ad=0.1624 as=0.1624 pd=1.41 ps=1.41 m=16  $ trim bit 4

* M SEGMENT PULL-UP (TRIM_UP SETS LEVEL 2)
XMP0 vddq mp0 seg vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 m=12
XMP1 vddq mp1 seg vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82
XMP2 vddq mp2 seg vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 m=2
XMP3 vddq mp3 seg vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 m=4
XMP4 vddq mp4 seg vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 m=8
XMP5 vddq mp5 seg vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 m=16

* M SEGMENT PULL-DOWN (TRIM_DOWN SETS LEVEL 1)
XMN0 seg mn0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.2 nf=1 ad=0.1624 as=0.1624 pd=1.41 ps=1.41 m=12
XMN1 seg mn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.2 nf=1 ad=0.1624 as=0.1624 pd=1.41 ps=1.41
XMN2 seg mn2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.2 nf=1 ad=0.1624 as=0.1624 pd=1.41 ps=1.41 m=2
XMN3 seg mn3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.2 nf=1 ad=0.1624 as=0.1624 pd=1.41 ps=1.41 m=4
XMN4 seg mn4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.2 nf=1 ad=0.1624 as=0.1624 pd=1.41 ps=1.41 m=8
XMN5 seg mn5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.2 nf=1 ad=0.1624 as=0.1624 pd=1.41 ps=1.41 m=16

* L SEGMENT PULL-UP
XLP0 vddq lp0 seg vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 m=12
XLP1 vddq lp1 seg vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82
XLP2 vddq lp2 seg vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 m=2
XLP3 vddq lp3 seg vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 m=4
XLP4 vddq lp4 seg vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 m=8
XLP5 vddq lp5 seg vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 m=16

* L SEGMENT PULL-DOWN
XLN0 seg ln0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.2 nf=1 ad=0.1624 as=0.1624 pd=1.41 ps=1.41 m=12
XLN1 seg ln1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.2 nf=1 ad=0.1624 as=0.1624 pd=1.41 ps=1.41
XLN2 seg ln2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.2 nf=1 ad=0.1624 as=0.1624 pd=1.41 ps=1.41 m=2
XLN3 seg ln3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.2 nf=1 ad=0.1624 as=0.1624 pd=1.41 ps=1.41 m=4
XLN4 seg ln4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.2 nf=1 ad=0.1624 as=0.1624 pd=1.41 ps=1.41 m=8
XLN5 seg ln5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.2 nf=1 ad=0.1624 as=0.1624 pd=1.41 ps=1.41 m=16

* SERIES RESISTOR
* five 5.73 x 1 um units in parallel, 26 ohm at tt, heads included
XRS1 seg out vss sky130_fd_pr__res_high_po_5p73 l=1
XRS2 seg out vss sky130_fd_pr__res_high_po_5p73 l=1
XRS3 seg out vss sky130_fd_pr__res_high_po_5p73 l=1
XRS4 seg out vss sky130_fd_pr__res_high_po_5p73 l=1
XRS5 seg out vss sky130_fd_pr__res_high_po_5p73 l=1

* WIRING
* wire estimate: about 100 um of strap over the finger rows
Cw_seg seg vss 20f
.ends
