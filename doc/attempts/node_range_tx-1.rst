Transmit node range attempt 1
=============================

Rows: ``node_range`` in ``signoff/pending`` for the retimer bench, from review row L5.

What was run: ``signoff sim`` of the retimer bench at tt with the phase sources driving inverters of 4 and 8 um and 8 fF of phase wire, as in the lane bench, instead of inverters of 1 and 2 um. The mux4 had d in the middle of each window stack with a charge-cancelling device on the bottom node, and the encoder had charge-cancelling devices on its NAND and NOR stack nodes, gated by the inverted bits.

Result: 172.6 mV at tt, against 302.6 mV before. The phases came below 100 mV (ph90 had reached 1.94 V from the channel charge of the mux stacks) and so did every mux4 node. The encoder's stack nodes still reached -0.135 V and its NOR outputs 1.973 V, because the inverted bits switch one gate after the stack devices. The retimer's own nodes stayed over the limit: the divider slave node ``div_s`` at 156 mV, the word latch keepers ``word*_f`` at 137 mV and the select nodes ``next*`` at 135 mV.
