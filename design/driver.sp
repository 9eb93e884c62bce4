.subckt driver hp0 hp1 hp2 hp3 hp4 hp5 hn0 hn1 hn2 hn3 hn4 hn5 mp0 mp1 mp2 mp3 mp4 mp5 mn0 mn1 mn2 mn3 mn4 mn5 lp0 lp1 lp2 lp3 lp4 lp5 ln0 ln1 ln2 ln3 ln4 ln5 out vddq vss

* A unit is 150 ohm at code 16 in its level-1 bias. The main leg is about 16 LSB, so code 0
* gives 0.50 and code 31 gives 1.46 of the unit conductance in steps of about 3%.
* Bits 0 and 1 use 0.42 um devices with a longer channel because a 0.15 um LSB would be
* 0.17 um wide. Bit 1 is two copies of bit 0 to hold the ratio.

* H SEGMENT PULL-UP
* main 3.62 um: 1.3x the pull-down, which loses overdrive and gains body effect above the pad
* LSB 0.42/0.31: 1/33 of the unit at code 16
* bits 2 to 4 at 0.15 um, widths set by simulation for 4, 8 and 16 LSB
XHP0 vddq hp0 out vss sky130_fd_pr__nfet_01v8_lvt w=3.62 l=0.15 nf=1 ad=1.05 as=1.05 pd=7.82 ps=7.82
XHP1 vddq hp1 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHP2A vddq hp2 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHP2B vddq hp2 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHP3 vddq hp3 out vss sky130_fd_pr__nfet_01v8_lvt w=0.96 l=0.15 nf=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
XHP4 vddq hp4 out vss sky130_fd_pr__nfet_01v8_lvt w=1.82 l=0.15 nf=1 ad=0.5278 as=0.5278 pd=4.22 ps=4.22
XHP5 vddq hp5 out vss sky130_fd_pr__nfet_01v8_lvt w=3.58 l=0.15 nf=1 ad=1.038 as=1.038 pd=7.74 ps=7.74

* H SEGMENT PULL-DOWN
* main 2.79 um: 150 ohm unit at VDDQ/3 with 16 LSB on
* LSB 0.42/0.42: 1/33 of the unit at code 16
* bits 2 to 4 at 0.15 um, widths set by simulation for 4, 8 and 16 LSB (narrow-width loss)
XHN0 out hn0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.79 l=0.15 nf=1 ad=0.8091 as=0.8091 pd=6.16 ps=6.16
XHN1 out hn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHN2A out hn2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHN2B out hn2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHN3 out hn3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15 nf=1 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
XHN4 out hn4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XHN5 out hn5 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.76 l=0.15 nf=1 ad=0.8004 as=0.8004 pd=6.1 ps=6.1

* M SEGMENT PULL-UP (TRIM_UP SETS LEVEL 2)
* same legs as the H segment
XMP0 vddq mp0 out vss sky130_fd_pr__nfet_01v8_lvt w=3.62 l=0.15 nf=1 ad=1.05 as=1.05 pd=7.82 ps=7.82
XMP1 vddq mp1 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2A vddq mp2 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2B vddq mp2 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 vddq mp3 out vss sky130_fd_pr__nfet_01v8_lvt w=0.96 l=0.15 nf=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
XMP4 vddq mp4 out vss sky130_fd_pr__nfet_01v8_lvt w=1.82 l=0.15 nf=1 ad=0.5278 as=0.5278 pd=4.22 ps=4.22
XMP5 vddq mp5 out vss sky130_fd_pr__nfet_01v8_lvt w=3.58 l=0.15 nf=1 ad=1.038 as=1.038 pd=7.74 ps=7.74

* M SEGMENT PULL-DOWN (TRIM_DOWN SETS LEVEL 1)
* same legs as the H segment
XMN0 out mn0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.79 l=0.15 nf=1 ad=0.8091 as=0.8091 pd=6.16 ps=6.16
XMN1 out mn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2A out mn2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2B out mn2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 out mn3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15 nf=1 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
XMN4 out mn4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMN5 out mn5 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.76 l=0.15 nf=1 ad=0.8004 as=0.8004 pd=6.1 ps=6.1

* L SEGMENT PULL-UP
* same legs as the H segment
XLP0 vddq lp0 out vss sky130_fd_pr__nfet_01v8_lvt w=3.62 l=0.15 nf=1 ad=1.05 as=1.05 pd=7.82 ps=7.82
XLP1 vddq lp1 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP2A vddq lp2 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP2B vddq lp2 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP3 vddq lp3 out vss sky130_fd_pr__nfet_01v8_lvt w=0.96 l=0.15 nf=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
XLP4 vddq lp4 out vss sky130_fd_pr__nfet_01v8_lvt w=1.82 l=0.15 nf=1 ad=0.5278 as=0.5278 pd=4.22 ps=4.22
XLP5 vddq lp5 out vss sky130_fd_pr__nfet_01v8_lvt w=3.58 l=0.15 nf=1 ad=1.038 as=1.038 pd=7.74 ps=7.74

* L SEGMENT PULL-DOWN
* same legs as the H segment
XLN0 out ln0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.79 l=0.15 nf=1 ad=0.8091 as=0.8091 pd=6.16 ps=6.16
XLN1 out ln1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN2A out ln2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN2B out ln2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN3 out ln3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15 nf=1 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
XLN4 out ln4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XLN5 out ln5 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.76 l=0.15 nf=1 ad=0.8004 as=0.8004 pd=6.1 ps=6.1

* WIRING
* wire estimate: 42 drains over about 40 um of driver
Cw_out out vss 8f
.ends
