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
* are half a shared strip on each side of a finger. Every instance with m carries mult
* equal to it, because the kit scales threshold mismatch by 1/sqrt(l w mult) and m alone
* would give a leg one finger's sigma on every finger.

* Every finger carries its own 393 ohm poly resistor (1.41 x 0.5 um, 14 ohm a unit at
* code 16), so a leg stays a whole number of identical fingers. The pull-up resistor sits at
* the source, where it takes gate drive away only while static current flows (levels 1 and 2).
* The pull-ups, sized for those levels, are then stronger at level 3, where they carry no
* current and have the least overdrive and the most body effect. At ss level 3 has the
* highest resistance and level 0 the lowest, so this narrows the spread over the levels.
* The pull-down resistor sits at the drain, where it costs no gate drive, and keeps the
* pull-up to pull-down ratio the same over corners.
* The resistors are the kit's base res_high_po model, because its fixed-width wrappers do
* not pass m on to the resistance. In the base model m divides the resistance and mult only
* scales its mismatch, so a leg of n fingers carries both.

* H SEGMENT PULL-UP
* 1.53 um fingers, each with its 1.41 x 0.5 um resistor at the source
XHP0 vddq hp0 hp0_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=12 m=12  $ main leg, always on
XRHP0 hp0_s seg vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=12 m=12
XHP1 vddq hp1 hp1_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82  $ trim bit 0
XRHP1 hp1_s seg vss sky130_fd_pr__res_high_po w=1.41 l=0.5
XHP2 vddq hp2 hp2_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=2 m=2
XRHP2 hp2_s seg vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=2 m=2
XHP3 vddq hp3 hp3_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=4 m=4
XRHP3 hp3_s seg vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=4 m=4
XHP4 vddq hp4 hp4_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=8 m=8
XRHP4 hp4_s seg vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=8 m=8
XHP5 vddq hp5 hp5_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=16 m=16  $ trim bit 4
XRHP5 hp5_s seg vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=16 m=16

* H SEGMENT PULL-DOWN
* 1.06 um fingers, each with its 1.41 x 0.5 um resistor at the drain: the pull-up to
* pull-down ratio that centres both trims
XRHN0 seg hn0_d vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=12 m=12
XHN0 hn0_d hn0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=12 m=12  $ main leg, always on
XRHN1 seg hn1_d vss sky130_fd_pr__res_high_po w=1.41 l=0.5
XHN1 hn1_d hn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35  $ trim bit 0
XRHN2 seg hn2_d vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=2 m=2
XHN2 hn2_d hn2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=2 m=2
XRHN3 seg hn3_d vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=4 m=4
XHN3 hn3_d hn3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=4 m=4
XRHN4 seg hn4_d vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=8 m=8
XHN4 hn4_d hn4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=8 m=8
XRHN5 seg hn5_d vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=16 m=16
XHN5 hn5_d hn5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=16 m=16  $ trim bit 4

* M SEGMENT PULL-UP (TRIM_UP SETS LEVEL 2)
XMP0 vddq mp0 mp0_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=12 m=12
XRMP0 mp0_s seg vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=12 m=12
XMP1 vddq mp1 mp1_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82
XRMP1 mp1_s seg vss sky130_fd_pr__res_high_po w=1.41 l=0.5
XMP2 vddq mp2 mp2_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=2 m=2
XRMP2 mp2_s seg vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=2 m=2
XMP3 vddq mp3 mp3_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=4 m=4
XRMP3 mp3_s seg vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=4 m=4
XMP4 vddq mp4 mp4_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=8 m=8
XRMP4 mp4_s seg vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=8 m=8
XMP5 vddq mp5 mp5_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=16 m=16
XRMP5 mp5_s seg vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=16 m=16

* M SEGMENT PULL-DOWN (TRIM_DOWN SETS LEVEL 1)
XRMN0 seg mn0_d vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=12 m=12
XMN0 mn0_d mn0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=12 m=12
XRMN1 seg mn1_d vss sky130_fd_pr__res_high_po w=1.41 l=0.5
XMN1 mn1_d mn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35
XRMN2 seg mn2_d vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=2 m=2
XMN2 mn2_d mn2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=2 m=2
XRMN3 seg mn3_d vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=4 m=4
XMN3 mn3_d mn3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=4 m=4
XRMN4 seg mn4_d vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=8 m=8
XMN4 mn4_d mn4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=8 m=8
XRMN5 seg mn5_d vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=16 m=16
XMN5 mn5_d mn5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=16 m=16

* L SEGMENT PULL-UP
XLP0 vddq lp0 lp0_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=12 m=12
XRLP0 lp0_s seg vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=12 m=12
XLP1 vddq lp1 lp1_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82
XRLP1 lp1_s seg vss sky130_fd_pr__res_high_po w=1.41 l=0.5
XLP2 vddq lp2 lp2_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=2 m=2
XRLP2 lp2_s seg vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=2 m=2
XLP3 vddq lp3 lp3_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=4 m=4
XRLP3 lp3_s seg vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=4 m=4
XLP4 vddq lp4 lp4_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=8 m=8
XRLP4 lp4_s seg vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=8 m=8
XLP5 vddq lp5 lp5_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=16 m=16
XRLP5 lp5_s seg vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=16 m=16

* L SEGMENT PULL-DOWN
XRLN0 seg ln0_d vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=12 m=12
XLN0 ln0_d ln0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=12 m=12
XRLN1 seg ln1_d vss sky130_fd_pr__res_high_po w=1.41 l=0.5
XLN1 ln1_d ln1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35
XRLN2 seg ln2_d vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=2 m=2
XLN2 ln2_d ln2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=2 m=2
XRLN3 seg ln3_d vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=4 m=4
XLN3 ln3_d ln3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=4 m=4
XRLN4 seg ln4_d vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=8 m=8
XLN4 ln4_d ln4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=8 m=8
XRLN5 seg ln5_d vss sky130_fd_pr__res_high_po w=1.41 l=0.5 mult=16 m=16
XLN5 ln5_d ln5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=16 m=16

* SERIES RESISTOR
* six 5.73 x 0.65 um units in parallel, 18.3 ohm at tt, heads included
XRS1 seg out vss sky130_fd_pr__res_high_po_5p73 l=0.65
XRS2 seg out vss sky130_fd_pr__res_high_po_5p73 l=0.65
XRS3 seg out vss sky130_fd_pr__res_high_po_5p73 l=0.65
XRS4 seg out vss sky130_fd_pr__res_high_po_5p73 l=0.65
XRS5 seg out vss sky130_fd_pr__res_high_po_5p73 l=0.65
XRS6 seg out vss sky130_fd_pr__res_high_po_5p73 l=0.65

* WIRING
* wire estimate: about 100 um of strap over the finger rows
Cw_seg seg vss 20f
.ends
