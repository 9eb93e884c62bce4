.subckt pad pad vddq vss

* ESD
* 5 x 5 um diodes: about 24 fF each at 0.3 V, left for the bump out of the 200 fF budget
XDUP pad vddq sky130_fd_pr__diode_pd2nw_05v5 area=25 perim=20
XDDOWN vss pad sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20

* BUMP
* ideal: stands for the bump and its landing, sized to bring the pad to 200 fF at 0.3 V
Cbump pad vss 152f
.ends
