StrongARM offset attempt 2
==========================

Row: ``strongarm_offset_sigma_mv`` (``offset.offset_mv``, sigma of 30 mismatch samples at tt, at most 6 mV), taken at VDDQ/6.

What was tried: attempt 1 showed the latch PMOS as the largest term at the low threshold, so we lowered its gain to the input and its own mismatch, and gave the pair all the area that the input capacitance allows. Each candidate was judged first by the trip-point shift for a 10 mV gate source on a latch PMOS (nominal offset deck at tt) and by the strongarm deck at ss.

- A narrower tail lowers the pair's overdrive at VDDQ/6. The latch PMOS shift fell from 5.4 mV (16 um tail) to 4.4 mV (8 um) and 3.6 mV (5 um), but the 5 um tail took ``dec_5mv_worst_ps`` at ss to 641. A 10/0.25 um tail gave 3.6 mV and 638 ps.
- A wider latch PMOS (8/0.15 um) halves its variance and lowers its shift a little. A longer one (4/0.3 um) raised the shift to 13.4 mV, and the high-threshold device (``pfet_01v8_hvt``) to 5.9 mV. At 12 or 16 um the decision at ss passed 600 ps and ``y`` went more than 100 mV below ground.
- Two fingers on the pair, tail and latch PMOS saved 30 ps at ss, but the shift rose to 4.4 mV.
- Smaller tail capacitors sped the decision by 6 to 10 ps at ss, but 2 fF in place of 4.5 fF took ``x`` to -123 mV at ff.
- With the 8 um tail, the clock inverter's Miller charge lifted ``clkb`` 104 mV above VDD at tt, so its PMOS went from 4 to 2 um.

Sizes: pair 19/0.25 um (4.75 um2 a side), tail 8/0.15 um, latch PMOS 8/0.15 um, latch NMOS 2/0.15 um unchanged, clock inverter 2/2 um. The latch PMOS shift is 3.85, 2.2 and 1.25 mV at the three thresholds, which predicts 4.8, 4.2 and 3.9 mV of sigma.

Result: the offset bench gave a sigma of 4.66 mV at VDDQ/6 (samples from -16.15 to 6.15 mV), 4.06 mV at VDDQ/2 and 2.88 mV at 5 VDDQ/6. The 30 runs took 554 CPU s of analysis and 20 minutes on one core. In that bench ``beyond_rail_mv`` ranged from 88.2 to 102.1 mV over the samples (``y`` or ``yb`` at the low end).

.. list-table:: strongarm bench (about 16 CPU s a corner)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``dec_5mv_worst_ps``
     - 517.6
     - 596.9
     - 423.0
   * - ``cin_avg_ff`` (against attempt 1)
     - 25.02 (+16.5%)
     - 24.61 (+15.3%)
     - 25.62 (+17.2%)
   * - ``kick_lo_mv`` / ``kick_mid_mv`` / ``kick_hi_mv``
     - 13.1 / 11.1 / 8.0
     - 11.0 / 9.2 / 7.3
     - 16.6 / 13.8 / 9.6
   * - ``beyond_rail_mv``
     - 93.6
     - 91.5
     - 92.6

The row is met with 1.3 mV to spare, and the kick fell with the slower tail. The decision at ss is 3 ps inside its 600 ps target, so any added load on the slicer would miss it.
