Clock path node range attempt 2
===============================

Rows: ``node_range`` for the ``delay_line``, ``delay_step`` and ``clock_path`` benches (``beyond_rail_mv`` at most 100 at tt, ss and ff).

What was run: units made of a 1.0/1.0 um transmission gate alone, with its far side held at ground by a 0.42 um NMOS while the bit is clear, so the gates' own junction and channel capacitance set the weight and fix the load that slows the line's edges. Each code bit was buffered inside the line into a complement (``cb``) and a true copy (``ci``) with wire estimates, the last line stage was widened to 0.84/3.3 um, and the clock receiver's output stage was reduced to 0.64/1.26 um. The ``delay_step`` and ``delay_line`` benches were run at tt. An NMOS-only switch of 2.0 um per unit was also tried in the short testbench.

Result: at fixed codes the line nodes stayed within 85 mV at ff (97 mV on d33 at tt), but every code change lifted the small plates and the code copies beyond the rails. ``delay_step`` gave 155.4 mV at tt (plate of the c0 half unit on node 32) with 282 of 282 edges and no runt pulse, and with slower code buffers 160.5 mV (``ci4``). ``delay_line`` gave 138.8 mV at tt, but its largest step grew to 32.8 ps and its smallest to 0.1 ps (18.5 and 7.3 ps before), with the duty cycle at 47.6 to 48.9%. The NMOS-only switch kicked ``ci4`` to 167 mV above VDD at code 127 with no code change. The step figure rules this line out until its bit weights are tuned again.
