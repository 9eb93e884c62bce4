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
* the total width and a narrow finger in a wide bin gets invalid parameters. Each leg is drawn
* on one diffusion (layout/driver.tcl), which Magic extracts finger by finger; junction areas
* are half a shared strip on each side of a finger, as there. Every instance with m carries mult
* equal to it, because the kit scales threshold mismatch by 1/sqrt(l w mult) and m alone
* would give a leg one finger's sigma on every finger.

* Every finger carries its own 397 ohm poly resistor (1.41 x 0.52 um, 221 ohm of it head;
* 14 ohm a unit at code 16), so a leg stays a whole number of identical fingers. The pull-up
* resistor sits at the source, where it takes gate drive away only while static current flows
* (levels 1 and 2). The pull-ups, sized for those levels, are then stronger at level 3, where
* they carry no current and have the least overdrive and the most body effect. At ss level 3
* has the highest resistance and level 0 the lowest, so this narrows the spread over the
* levels. The pull-down resistor sits at the drain, where it costs no gate drive, and keeps
* the pull-up to pull-down ratio the same over corners.
* The resistors are the kit's fixed-width res_high_po_1p41, the device that Magic extracts
* from a drawn 1.41 um high-resistance poly, one instance a finger, because the kit's wrapper
* passes mult but not m to the base model. l = 0.52 um, not the kit's 0.5 um minimum, because
* the generator's 0.5 um body fails Magic's own 0.35 um width rule for its drawn part.
* The fingers of a leg share one source (pull-up) or drain (pull-down) node, as drawn: a
* strap joins them between the transistor and its resistors.

* H SEGMENT PULL-UP
* 1.53 um fingers, each with its 1.41 x 0.52 um resistor at the source
XHP0 vddq hp0 hp0_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=12 m=12  $ main leg, always on
XRHP0_1 hp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP0_2 hp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP0_3 hp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP0_4 hp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP0_5 hp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP0_6 hp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP0_7 hp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP0_8 hp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP0_9 hp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP0_10 hp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP0_11 hp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP0_12 hp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XHP1 vddq hp1 hp1_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82  $ trim bit 0
XRHP1_1 hp1_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XHP2 vddq hp2 hp2_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=2 m=2
XRHP2_1 hp2_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP2_2 hp2_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XHP3 vddq hp3 hp3_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=4 m=4
XRHP3_1 hp3_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP3_2 hp3_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP3_3 hp3_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP3_4 hp3_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XHP4 vddq hp4 hp4_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=8 m=8
XRHP4_1 hp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP4_2 hp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP4_3 hp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP4_4 hp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP4_5 hp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP4_6 hp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP4_7 hp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP4_8 hp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XHP5 vddq hp5 hp5_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=16 m=16  $ trim bit 4
XRHP5_1 hp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP5_2 hp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP5_3 hp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP5_4 hp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP5_5 hp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP5_6 hp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP5_7 hp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP5_8 hp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP5_9 hp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP5_10 hp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP5_11 hp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP5_12 hp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP5_13 hp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP5_14 hp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP5_15 hp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHP5_16 hp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52

* H SEGMENT PULL-DOWN
* 1.06 um fingers, each with its 1.41 x 0.52 um resistor at the drain: the pull-up to
* pull-down ratio that centres both trims
XRHN0_1 seg hn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN0_2 seg hn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN0_3 seg hn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN0_4 seg hn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN0_5 seg hn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN0_6 seg hn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN0_7 seg hn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN0_8 seg hn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN0_9 seg hn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN0_10 seg hn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN0_11 seg hn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN0_12 seg hn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XHN0 hn0_d hn0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=12 m=12  $ main leg, always on
XRHN1_1 seg hn1_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XHN1 hn1_d hn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35  $ trim bit 0
XRHN2_1 seg hn2_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN2_2 seg hn2_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XHN2 hn2_d hn2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=2 m=2
XRHN3_1 seg hn3_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN3_2 seg hn3_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN3_3 seg hn3_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN3_4 seg hn3_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XHN3 hn3_d hn3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=4 m=4
XRHN4_1 seg hn4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN4_2 seg hn4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN4_3 seg hn4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN4_4 seg hn4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN4_5 seg hn4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN4_6 seg hn4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN4_7 seg hn4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN4_8 seg hn4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XHN4 hn4_d hn4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=8 m=8
XRHN5_1 seg hn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN5_2 seg hn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN5_3 seg hn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN5_4 seg hn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN5_5 seg hn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN5_6 seg hn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN5_7 seg hn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN5_8 seg hn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN5_9 seg hn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN5_10 seg hn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN5_11 seg hn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN5_12 seg hn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN5_13 seg hn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN5_14 seg hn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN5_15 seg hn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRHN5_16 seg hn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XHN5 hn5_d hn5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=16 m=16  $ trim bit 4

* M SEGMENT PULL-UP (TRIM_UP SETS LEVEL 2)
XMP0 vddq mp0 mp0_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=12 m=12
XRMP0_1 mp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP0_2 mp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP0_3 mp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP0_4 mp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP0_5 mp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP0_6 mp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP0_7 mp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP0_8 mp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP0_9 mp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP0_10 mp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP0_11 mp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP0_12 mp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XMP1 vddq mp1 mp1_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82
XRMP1_1 mp1_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XMP2 vddq mp2 mp2_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=2 m=2
XRMP2_1 mp2_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP2_2 mp2_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XMP3 vddq mp3 mp3_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=4 m=4
XRMP3_1 mp3_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP3_2 mp3_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP3_3 mp3_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP3_4 mp3_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XMP4 vddq mp4 mp4_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=8 m=8
XRMP4_1 mp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP4_2 mp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP4_3 mp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP4_4 mp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP4_5 mp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP4_6 mp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP4_7 mp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP4_8 mp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XMP5 vddq mp5 mp5_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=16 m=16
XRMP5_1 mp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP5_2 mp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP5_3 mp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP5_4 mp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP5_5 mp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP5_6 mp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP5_7 mp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP5_8 mp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP5_9 mp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP5_10 mp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP5_11 mp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP5_12 mp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP5_13 mp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP5_14 mp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP5_15 mp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMP5_16 mp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52

* M SEGMENT PULL-DOWN (TRIM_DOWN SETS LEVEL 1)
XRMN0_1 seg mn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN0_2 seg mn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN0_3 seg mn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN0_4 seg mn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN0_5 seg mn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN0_6 seg mn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN0_7 seg mn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN0_8 seg mn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN0_9 seg mn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN0_10 seg mn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN0_11 seg mn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN0_12 seg mn0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XMN0 mn0_d mn0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=12 m=12
XRMN1_1 seg mn1_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XMN1 mn1_d mn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35
XRMN2_1 seg mn2_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN2_2 seg mn2_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XMN2 mn2_d mn2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=2 m=2
XRMN3_1 seg mn3_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN3_2 seg mn3_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN3_3 seg mn3_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN3_4 seg mn3_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XMN3 mn3_d mn3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=4 m=4
XRMN4_1 seg mn4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN4_2 seg mn4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN4_3 seg mn4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN4_4 seg mn4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN4_5 seg mn4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN4_6 seg mn4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN4_7 seg mn4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN4_8 seg mn4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XMN4 mn4_d mn4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=8 m=8
XRMN5_1 seg mn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN5_2 seg mn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN5_3 seg mn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN5_4 seg mn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN5_5 seg mn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN5_6 seg mn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN5_7 seg mn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN5_8 seg mn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN5_9 seg mn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN5_10 seg mn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN5_11 seg mn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN5_12 seg mn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN5_13 seg mn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN5_14 seg mn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN5_15 seg mn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRMN5_16 seg mn5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XMN5 mn5_d mn5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=16 m=16

* L SEGMENT PULL-UP
XLP0 vddq lp0 lp0_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=12 m=12
XRLP0_1 lp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP0_2 lp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP0_3 lp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP0_4 lp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP0_5 lp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP0_6 lp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP0_7 lp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP0_8 lp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP0_9 lp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP0_10 lp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP0_11 lp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP0_12 lp0_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XLP1 vddq lp1 lp1_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82
XRLP1_1 lp1_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XLP2 vddq lp2 lp2_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=2 m=2
XRLP2_1 lp2_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP2_2 lp2_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XLP3 vddq lp3 lp3_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=4 m=4
XRLP3_1 lp3_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP3_2 lp3_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP3_3 lp3_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP3_4 lp3_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XLP4 vddq lp4 lp4_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=8 m=8
XRLP4_1 lp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP4_2 lp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP4_3 lp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP4_4 lp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP4_5 lp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP4_6 lp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP4_7 lp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP4_8 lp4_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XLP5 vddq lp5 lp5_s vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.2 nf=1 ad=0.2218 as=0.2218 pd=1.82 ps=1.82 mult=16 m=16
XRLP5_1 lp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP5_2 lp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP5_3 lp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP5_4 lp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP5_5 lp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP5_6 lp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP5_7 lp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP5_8 lp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP5_9 lp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP5_10 lp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP5_11 lp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP5_12 lp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP5_13 lp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP5_14 lp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP5_15 lp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLP5_16 lp5_s seg vss sky130_fd_pr__res_high_po_1p41 l=0.52

* L SEGMENT PULL-DOWN
XRLN0_1 seg ln0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN0_2 seg ln0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN0_3 seg ln0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN0_4 seg ln0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN0_5 seg ln0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN0_6 seg ln0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN0_7 seg ln0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN0_8 seg ln0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN0_9 seg ln0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN0_10 seg ln0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN0_11 seg ln0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN0_12 seg ln0_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XLN0 ln0_d ln0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=12 m=12
XRLN1_1 seg ln1_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XLN1 ln1_d ln1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35
XRLN2_1 seg ln2_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN2_2 seg ln2_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XLN2 ln2_d ln2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=2 m=2
XRLN3_1 seg ln3_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN3_2 seg ln3_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN3_3 seg ln3_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN3_4 seg ln3_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XLN3 ln3_d ln3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=4 m=4
XRLN4_1 seg ln4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN4_2 seg ln4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN4_3 seg ln4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN4_4 seg ln4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN4_5 seg ln4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN4_6 seg ln4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN4_7 seg ln4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN4_8 seg ln4_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XLN4 ln4_d ln4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.06 l=0.2 nf=1 ad=0.1537 as=0.1537 pd=1.35 ps=1.35 mult=8 m=8
XRLN5_1 seg ln5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN5_2 seg ln5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN5_3 seg ln5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN5_4 seg ln5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN5_5 seg ln5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN5_6 seg ln5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN5_7 seg ln5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN5_8 seg ln5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN5_9 seg ln5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN5_10 seg ln5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN5_11 seg ln5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN5_12 seg ln5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN5_13 seg ln5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN5_14 seg ln5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN5_15 seg ln5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
XRLN5_16 seg ln5_d vss sky130_fd_pr__res_high_po_1p41 l=0.52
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
* none here: the driver is drawn, and every bench that includes it simulates the extracted
* netlist with the drawn wiring's capacitance (568 fF in all, 186 fF of it on seg)
.ends
