Slicer kickback attempt 2
=========================

Rows: ``kick_lo_mv``, ``kick_mid_mv`` and ``kick_hi_mv`` of the strongarm bench, at most 1.5 mV at tt, ss and ff, with ``cin_avg_ff`` not above 21.5, 21.3 and 21.9 fF at tt, ss and ff.

What was run: the strongarm bench at tt with a complementary dummy on each input, a 16/0.25 um PMOS with its gate on the input and its source and drain on one node that an inverter from ``clk`` pulls to ground at the evaluation edge and back to VDD at the reset edge. The dummy is inverted in reset and off in evaluation, the opposite of the input device, so its gate charge moves the other way. The inverter was sized 8/4, 1.5/1.5 and 1/1 um to match the timing of the pair.

Result: with the 1/1 um inverter the net charge per edge cancelled to within 1.6 fC at every threshold, but the shape did not match. With the 8/4 um inverter the dummy switched about 60 ps before the pair and the kick stayed at 18.0, 17.5 and 16.1 mV. The best drive, 1/1 um, gave 9.1, 8.0 and 7.8 mV. ``cin_avg_ff`` rose to 39.6 to 42.4 fF, nearly double, because the dummy adds its inverted channel in reset and its off capacitance in evaluation.

This is a general limit rather than a matter of sizing. Any element that cancels the pair's charge must hold that charge in one of the two clock states. A linear capacitor swinging the full 1.8 V would need 12 fF on each input in both states, and a MOS dummy that tracks the pair over the three thresholds needs the pair's own area. So the kick rows and the ``cin_avg_ff`` row cannot both be met with the 4 um2 input devices.
