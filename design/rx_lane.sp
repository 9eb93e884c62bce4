.subckt rx_lane rxd ckp ckn c0 c1 c2 c3 c4 c5 c6 rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 ck250 vdd vddq vss
Xpad_d rxd vddq vss pad
Xpad_p ckp vddq vss pad
Xpad_n ckn vddq vss pad

* CLOCK PATH
Xclock_receiver ckp ckn ckr vdd vss clock_receiver
Xdelay_line ckr c0 c1 c2 c3 c4 c5 c6 ckd vdd vss delay_line
Xreset_retimer rst ckd rst_ck vdd vss reset_retimer
Xiq_divider ckd rst_ck ph0 ph90 ph180 ph270 vdd vss iq_divider

* SLICERS
Xrx_ladder vref1 vref3 vref5 vddq vss rx_ladder
Xslicer_0l rxd vref1 ph0 s0l s0lb vdd vss strongarm
Xslicer_0m rxd vref3 ph0 s0m s0mb vdd vss strongarm
Xslicer_0h rxd vref5 ph0 s0h s0hb vdd vss strongarm
Xslicer_1l rxd vref1 ph90 s1l s1lb vdd vss strongarm
Xslicer_1m rxd vref3 ph90 s1m s1mb vdd vss strongarm
Xslicer_1h rxd vref5 ph90 s1h s1hb vdd vss strongarm
Xslicer_2l rxd vref1 ph180 s2l s2lb vdd vss strongarm
Xslicer_2m rxd vref3 ph180 s2m s2mb vdd vss strongarm
Xslicer_2h rxd vref5 ph180 s2h s2hb vdd vss strongarm
Xslicer_3l rxd vref1 ph270 s3l s3lb vdd vss strongarm
Xslicer_3m rxd vref3 ph270 s3m s3mb vdd vss strongarm
Xslicer_3h rxd vref5 ph270 s3h s3hb vdd vss strongarm

Xdemux s0l s0m s0h s1l s1m s1h s2l s2m s2h s3l s3m s3h ph0 ph90 ph180 ph270 rst_ck d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 ck250 vdd vss demux

* wire estimates
* slicer input bus, about 80 um past twelve slicers
Cw_rxd rxd vss 15f
Cw_ckp ckp vss 10f
Cw_ckn ckn vss 10f
* retimed reset to the IQ divider and the demux, about 60 um
Cw_rst_ck rst_ck vss 8f
* delayed clock from the line's output stage to the reset retimer and the IQ divider, about 120 um
Cw_ckd ckd vss 20f
.ends rx_lane
