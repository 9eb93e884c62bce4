Transmit node range attempt 2
=============================

Rows: ``node_range`` in ``signoff/pending`` for the retimer bench, from review row L5.

What was run: ``signoff sim`` of the retimer bench at tt, ss and ff with the final encoder (NAND and NOR made of pass devices that pull through the other bit inverted, so no series stack is left), the final mux4 (d in the middle of each window stack, the bottom node held one threshold below VDD while the early phase is low) and the retimer's launch inverters cut from 0.84/1.68 um to 0.42/0.63 um, so that q rises slowly into the encoder. The encoder and mux4 benches meet 100 mV at every corner with these cells.

Result: 162.3, 152.7 and 164.5 mV at tt, ss and ff, against 302.6, 250.8 and 340.5 mV before, with windows_ok 1 and no symbol error at any corner. The worst node is the divider slave node ``div_s`` at every corner (1.962 V at tt, 2.055 V at ff), bumped by the skew between ``div_ckp`` and ``div_ckn``. Next come the launch latch nodes ``launch*_m`` (138, 123 and 149 mV), which carry less gate load behind the smaller launch inverters, the select nodes ``next*`` (135 mV at tt, 148 mV at ff) and the word latch keepers ``word*_f`` (136 mV at tt). The encoder's ``lb`` nodes reach 124, 114 and 134 mV here, because both bits of a symbol change at once, which the encoder bench does not do.
