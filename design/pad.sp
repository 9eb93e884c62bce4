.subckt pad pad vddq vss

* ESD
* The kit's ESD diode models, 5 x 5 um each: about 72 fF together at 0.3 V, left for the bump
* out of the 200 fF budget. The plain pd2nw_05v5 model carries a series resistance of 24 pOhm at
* this area, which ties an internal node to the pad by 4e10 S and stalls Newton whenever the
* pad rises above VDDQ; the ESD models have no internal node and a real 1.1 Ohm instead.
XDUP pad vddq sky130_fd_pr__diode_pd2nw_05v5_esd area=25 perim=20
XDDOWN vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=25 perim=20

* BUMP
* ideal: stands for the bump and its landing, sized to bring the pad to 200 fF at 0.3 V
Cbump pad vss 128f
.ends
