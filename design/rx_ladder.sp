.subckt rx_ladder vref1 vref3 vref5 vddq vss

* LADDER
* Six equal units, so the poly heads and the voltage coefficient cancel in the ratios.
XR1 vss vref1 vss sky130_fd_pr__res_high_po_5p73 l=8 $ 520 Ohm with heads; 3.1 kOhm in all, 190 uA and 115 uW at 0.6 V
XR2 vref1 tap2 vss sky130_fd_pr__res_high_po_5p73 l=8 $ 46 um2 of body for 0.55% unit mismatch
XR3 tap2 vref3 vss sky130_fd_pr__res_high_po_5p73 l=8
XR4 vref3 tap4 vss sky130_fd_pr__res_high_po_5p73 l=8
XR5 tap4 vref5 vss sky130_fd_pr__res_high_po_5p73 l=8
XR6 vref5 vddq vss sky130_fd_pr__res_high_po_5p73 l=8

* TAP DECOUPLING
* Two 30 um squares per tap, 3.6 pF. With at most 780 Ohm behind each tap the
* kick of four slicers settles in about 3 ns.
XC1A vref1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1B vref1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3A vref3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3B vref3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5A vref5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5B vref5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends rx_ladder
