* The cells of bench trim
.subckt predriver h m l vdd vss
.ends predriver
.subckt driver out vddq vss
.ends driver
.subckt pad pad vddq vss
.ends pad
.subckt tx_ladder tap1 tap2 vddq vss
.ends tx_ladder
.subckt cal_comparator pad tap1 tap2 clock select swap decision valid vdd vss
.ends cal_comparator
