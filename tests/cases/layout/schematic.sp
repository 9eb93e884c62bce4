* the ports of the small extraction, in the schematic's order
.subckt driver g1 g2 out vddq vss
.ends
