StrongARM offset attempt 1
==========================

Row: ``strongarm_offset_sigma_mv`` (``offset.offset_mv``, sigma of 30 mismatch samples at tt, at most 6 mV), taken at the low threshold (VDDQ/6).

Design: the slicer as first built, a 16/0.25 um PMOS pair on a 16/0.15 um tail, 4/0.15 um latch PMOS, 2/0.15 um latch NMOS, a 4/2 um clock inverter and the SR latch with 2 um output stacks.

Result: the offset bench gave a sigma of 7.06 mV at VDDQ/6, 5.28 mV at VDDQ/2 and 3.24 mV at 5 VDDQ/6 (about 15 CPU minutes for the 30 samples). With ideal sources on the gates the same samples gave 7.05, 4.64 and 4.28 mV, so the spread belongs to the slicer and not to the pad or the tap.

The strongarm bench at the three corners (about 15 CPU s a corner):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``dec_5mv_worst_ps`` (``dec_5mv_mid_ps``)
     - 444.3 (401.0)
     - 526.8 (496.2)
     - 357.5 (313.3)
   * - ``cin_avg_ff``
     - 21.47
     - 21.34
     - 21.86
   * - ``kick_lo_mv`` / ``kick_mid_mv`` / ``kick_hi_mv``
     - 17.5 / 15.0 / 10.5
     - 14.2 / 12.4 / 9.4
     - 22.1 / 18.7 / 12.4
   * - ``beyond_rail_mv``
     - 87.2
     - 87.5
     - 87.8

Why it missed: the kit gives the 01v8 devices threshold mismatch only (5.86 mV um for the PMOS, 3.36 mV um for the NMOS, the latter raised by about 1.8 at 2/0.15 um by the model's geometry terms). The pair alone is 4.1 mV. In nominal runs of the offset deck at tt, a 10 mV source in series with the gate of one device moved the trip point at VDDQ/6, VDDQ/2 and 5 VDDQ/6 by 9.9, 9.8 and 9.9 mV for the pair, 5.4, 3.1 and 1.6 mV for a latch PMOS and 0.85, 0.53 and 0.30 mV for a latch NMOS, and by less than 0.1 mV for the resets, the SR latch and the holders. That puts 5.8 mV at VDDQ/6 on the latch PMOS, 4.1 mV on the pair and 1.4 mV on the latch NMOS, 7.3 mV together. At the low threshold the pair's gate is at 0.1 V and its tail near VDD, so its overdrive is largest and its gm per unit current smallest, and the latch PMOS offset reaches the input with the least attenuation.
