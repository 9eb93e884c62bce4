Slicer kickback attempt 1
=========================

Rows: ``kick_lo_mv``, ``kick_mid_mv`` and ``kick_hi_mv`` of the strongarm bench, at most 1.5 mV at tt, ss and ff.

What was run: the strongarm bench at tt with cross-coupled neutralisation, a 1.5 x 1.5 um MIM capacitor from each input to the opposite drain of the pair (``inp`` to ``x``, ``inn`` to ``xb``). Before sizing it we compared the kick on the two inputs of the unchanged slicer. They agreed within 1% (17.6 and 17.5 mV at tt), so the kick is common mode. It comes from the channel of both input devices forming when the tail rises and from both drains rising together, and the charge is about 22, 17 and 13 fC per edge at the low, middle and high thresholds.

Result: the kick fell only slightly, from 18.1, 14.6 and 9.8 mV to 16.7, 12.8 and 8.4 mV at tt, because the capacitors slow the edge. The charge per evaluation edge rose from 22 to 32 fC at the low threshold, since ``x`` and ``xb`` rise together and each capacitor adds to the charge it was meant to cancel. ``cin_avg_ff`` rose from 21.5 to 26.8 fF. Cross-coupling cancels only the differential part, which is small here, so it was not kept.
