Clock path node range attempt 1
===============================

Rows: ``node_range`` for the ``delay_line``, ``delay_step`` and ``clock_path`` benches (``beyond_rail_mv`` at most 100 at tt, ss and ff).

What was run: a delay line whose unit is a transmission gate from the line node to the gate of an NMOS capacitor (source, drain and body on ground), with an NMOS that grounds the gate while the bit is clear. The plate then follows the line node through the gate and never floats. Units of 0.42/0.42 um gates and W/L = 1/0.3 capacitors, with half units on nodes 17 and 32 for c0, were compared with 0.84/0.84 um gates on 1/0.6 and 1/0.3 capacitors and with line inverters at L = 0.18 um. Each was run in a short testbench of the clock receiver, the line and the IQ divider, at fixed codes 0, 1, 2, 4, 8, 16, 32, 63, 64 and 127, at tt and ff.

Result: the plates stayed inside the rails at every fixed code, but the line nodes overshot VDD by the Miller effect, because a clear unit loads its node less than the landed one. With 0.42 um gates at code 0, d1 and d2 reached 118 mV above VDD at tt, and every node from d1 to d33 109 to 121 mV at ff. Inverters at L = 0.18 um made it 143 mV at tt. Gates of 0.84/0.84 um roughly doubled every bit weight (2195 ps of range at tt with 1/0.3 capacitors), and the 0.42 um version was not monotonic at tt (code 64 came 0.2 ps before code 63).
