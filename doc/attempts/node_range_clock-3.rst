Clock path node range attempt 3
===============================

Rows: ``node_range`` for the ``clock_receiver``, ``delay_line``, ``delay_step`` and ``clock_path`` benches (``beyond_rail_mv`` at most 100 at tt, ss and ff).

What was run: the landed delay line with every park PMOS (the device that holds a clear plate at VDD) widened from 0.42 to 0.84 um, and the clock receiver's output stage reduced from 0.84/1.68 to 0.64/1.26 um, so the clear plates move less and the line's first node sees a slower edge. All four benches were run at tt, and ``clock_receiver`` and ``delay_step`` also at ss and ff.

Result: ``clock_receiver`` came within the rule, at 97.5, 91.4 and 99.2 mV at tt, ss and ff (the line's output node ``dlout`` in that bench), against 108 to 120 mV before. The set plates were untouched, so ``delay_step`` still gave 402.3 mV at tt and 360.9 mV at ss (node d15 high, set plates of nodes 17 and 32 low) and ``clock_path`` 209.2 mV at tt (plate of node 1), with 282 of 282 edges and no runt pulse. ``delay_line`` at tt lost monotonicity, with the 63 to 64 step at -8.2 ps and the 64 to 65 step at 28.7 ps. The wider PMOS doubles the gate load on c6, and code 64 is read only 1.3 ns after the change, so the line was put back as landed.
