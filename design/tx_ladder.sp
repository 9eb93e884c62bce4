.subckt tx_ladder tap1 tap2 vddq vss

* LADDER
* Three equal units, so the heads and the voltage coefficient cancel in the ratios.
XR1 vss tap1 vss sky130_fd_pr__res_high_po_2p85 l=36 $ 4.25 kOhm with its head; 12.7 kOhm in all, 47 uA at 0.6 V
XR2 tap1 tap2 vss sky130_fd_pr__res_high_po_2p85 l=36 $ 103 um2 of body for 0.2% unit mismatch, 0.33 mV of tap sigma
XR3 tap2 vddq vss sky130_fd_pr__res_high_po_2p85 l=36

* The taps carry no decoupling capacitor. The comparator samples a tap on its own hold
* capacitor, so its kick never reaches the ladder, and its pad path copies the ladder's
* 2.8 kOhm so that both inputs settle alike. A capacitor here would slow the tap's settling
* after a select change and break that copy. The switch charge at each clock edge (10 to
* 20 mV on the bare node) is gone within a nanosecond, long before the next sample.

* WIRING
Cw_tap1 tap1 vss 5f $ wire estimate: about 50 um to the comparator
Cw_tap2 tap2 vss 5f $ wire estimate
.ends tx_ladder
