StrongARM offset attempt 3
==========================

Row: ``strongarm_offset_sigma_mv`` (``offset.offset_mv``, sigma of 30 mismatch samples at tt, at most 6 mV), taken at VDDQ/6.

What was tried: attempt 2 met the row but left 3 ps of the 600 ps decision target at ss. In that run ``y`` crossed mid-rail 376 ps after the clock and ``q`` and ``qb`` settled at 533 and 597 ps, so the SR latch and its output stage took about 220 ps. We widened those stages and left every device that sets the offset as in attempt 2.

- The inverters from ``y`` and ``yb`` went from 1 to 1.5 um of NMOS (PMOS 0.5 um unchanged).
- The output PMOS and the upper NMOS of each stack went from 2 to 3 um. With the lower NMOS at 3 um as well (and a 7 um tail), ``nq`` went 103 mV below ground at ff, so it stays at 2 um.
- Reset devices 0.42/0.3 um, tried against the ``y`` undershoot, left the slicer with memory at ss (three of the six 5 mV decisions wrong), so the resets stay at 0.42/0.15 um.
- A 7 um tail with these stages lowered the latch PMOS shift from 3.85 to 3.6 mV, but took the decision at ss to 595 ps and lifted ``clkb`` 97.4 mV above VDD at tt, so the tail stays at 8 um.

Sizes: pair 19/0.25 um, tail 8/0.15 um, latch PMOS 8/0.15 um, latch NMOS 2/0.15 um, clock inverter 2/2 um, SR inverters 0.5/1.5 um, output stacks 3 um (PMOS), 3 and 2 um (NMOS).

Result: the offset bench gave a sigma of 4.68 mV at VDDQ/6 (samples from -16.23 to 6.15 mV), 4.07 mV at VDDQ/2 and 2.89 mV at 5 VDDQ/6, with ``beyond_rail_mv`` from 85.7 to 99.5 mV over the samples (attempt 2 reached 102.1). The 30 runs took 599 CPU s of analysis and 11 minutes on two cores.

.. list-table:: strongarm bench (about 15 CPU s a corner)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``dec_5mv_worst_ps``
     - 501.8
     - 576.6
     - 410.0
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
     - 91.8

The row is met with 1.3 mV to spare and the decision at ss now has 23 ps to spare. The kick is smaller than in attempt 1 at every threshold and corner. The demux bench was not rerun, so ``slicer_kickback`` is unchanged. Below about 4.5 mV the pair is the limit: its 3.8 mV comes from 4.75 um2 a side, and more area costs input capacitance in direct proportion.

In the lane
-----------

The resized slicer was then run in the whole lane, in ``signoff run signoff/lane.toml`` on a clean clone with the codes that the logic found on the model. At ss the lane made 4 bit errors in 254 with every eye open at the slicer input (175.9, 174.0 and 171.7 mV, 0.672 UI) and the sampling instant 0.4 ps from the middle eye's centre. The half tail makes the pair integrate for longer after the clock edge, so the input keeps steering the decision after it has begun to move towards the next symbol, which a block bench with flat inputs does not show. At the crossings the same slicer decided 5 mV at the high threshold in 1012 ps at ss and -40 C and 716 ps at ss with low resistors and capacitors (834 and 622 ps before). The attempt was not kept, and the slicer stays as in attempt 1.

Result: the row is met in the offset bench but ``prbs_corners`` fails at ss, so the attempt misses.

