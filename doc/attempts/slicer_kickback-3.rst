Slicer kickback attempt 3
=========================

Rows: ``kick_lo_mv``, ``kick_mid_mv`` and ``kick_hi_mv`` of the strongarm bench, and the 5 mV decisions of the demux bench at every threshold.

What was run: in the lane the reset edge of one phase falls on the evaluation edge of the opposite phase, on the same pad and at the same three thresholds, and the two edges move equal and opposite charge (22.0 and -22.0 fC at the low threshold at tt). We reshaped the reset and evaluation edges so that the two currents would also match in time, with no device added on the input. The variants were x and xb resets of 0.84, 1.2 and 2 um, a tail reset to ground, a reset release delayed by two gates, and a slower falling edge of ``clkb`` (pull-down 0.84 and 0.5 um). Each ran in the strongarm bench at tt, where the sum of the kick at each evaluation edge and the kick 1 ns later was also taken, and in a copy of the rx_ladder bench driven with the demux bench's pad stimulus (50 Ohm, 50 fF), whose 24 decisions at 5 mV from a threshold were checked against the source.

Result: no variant decided all 24 right at tt. The unchanged slicer got 8 wrong, all below a threshold and decided high, with the pad 31, 22 and 13 mV above its source during the decision window at the low, middle and high thresholds. Resets of 0.84 and 1.2 um also got 8 wrong, 2 um resets and the tail reset got 12 wrong with the pad up to 21 and 33 mV below its source, and the delayed release got 12 wrong. The best per-slicer sum of the two edges was -5.4 to +2.9 mV, with the 0.5 um ``clkb`` pull-down, which also halved the kick to 8.1, 7.7 and 5.8 mV but slowed the 5 mV decision from 419 to 524 ps at tt and still got 11 wrong. The errors change sign between variants but never vanish at all three thresholds at once, because the evaluation edge gains two thirds of its charge as the tail rises and the last third as the drains rise, while a reset from the decided state loses charge in the opposite order. None of these was kept.
