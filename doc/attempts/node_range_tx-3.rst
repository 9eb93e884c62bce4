Transmit node range attempt 3
=============================

Rows: ``node_range`` in ``signoff/pending`` for the retimer bench, from review row L5.

What was run: two resizings of the retimer's inverters on top of attempt 2, each a ``signoff sim`` of the retimer bench at tt. First the launch inverters at 0.84/0.63 um, to give the launch latch nodes more gate load while q still rises slowly (the encoder bench was run at tt, ss and ff with the same drivers). Second the word latch inverters with their p cut from 1.68 to 0.84 um, to slow the rising ``word*_b`` that lifts the keeper outputs.

Result: the bench stayed at 162.3 mV at tt in both cases, set by ``div_s``. With the 0.84/0.63 launch inverters ``launch*_m`` came down from 138 to 119 mV, but the encoder bench rose to 105.0 mV at ff (``h2``), so it was dropped. With the smaller word latch p the keepers came down from 136 to 129 mV, but the select nodes ``next*`` rose from 135 to 151 mV, so it was dropped as well.
