Slicer kickback attempt 4
=========================

Rows: ``threshold_case_errors`` of the demux bench at tt, ss and ff, with ``decision_max_ps`` and ``setup_margin_ps`` of the same runs, and ``dec_5mv_worst_ps``, ``decision_errors``, ``cin_avg_ff`` and ``beyond_rail_mv`` of the strongarm bench.

What was run: the kick is common mode, so it does no harm if both gates of the pair move by the same voltage. They do not, because the pad takes the charge of three slicers on 50 Ohm and about 0.45 pF while the ladder tap takes one slicer's charge on 3.6 pF. We fed the gate of the reference device through a series ``res_high_po`` resistor from ``inn`` to an internal node with a MIM capacitor to ground, so that the node would move with the pad. The port list, the pair and the load on ``inp`` were not changed, and no DC current flows in the new resistor, so the tap voltage is unchanged. The resistor and capacitor were swept in a copy of the demux bench with the demux removed and its clock load kept, which gave 9, 9 and 7 wrong cases at tt, ss and ff with the unchanged slicer against 8, 9 and 8 in the demux bench. The sweep covered 36 to 280 Ohm and 55 to 600 fF, and a low-threshold NMOS capacitor (108 fF at 0.1 V, 259 fF at 0.5 V) in place of the MIM, to give the high threshold more capacitance than the low one. Two cells then ran in the demux bench at tt, ss and ff, both with 73 Ohm (w=8, l=0.5), one with 8 x 8 um of MIM (133 fF) and one with 11 x 11 um (249 fF). The strongarm bench ran with the 133 fF cell at tt and with the 249 fF cell at ss.

Result: the low and middle thresholds approached from below were mostly decided right, but the high threshold approached from above now fails on every phase at every corner, so no cell decided all 24 cases right. The demux bench gave:

=========  ======  =========================  ================  ===============  ===================  ===================
Cell       Corner  ``threshold_case_errors``  ``kick_high_mv``  ``kick_low_mv``  ``decision_max_ps``  ``setup_margin_ps``
=========  ======  =========================  ================  ===============  ===================  ===================
unchanged  tt      8                          29.8              -3.2             451.9                548.1
unchanged  ss      9                          26.7              -7.8             517.8                482.2
unchanged  ff      8                          30.5              -8.3             418.0                582.0
133 fF     tt      4                          29.9              -3.2             398.5                601.5
133 fF     ss      4                          26.8              -7.8             551.0                449.0
133 fF     ff      7                          30.5              -8.4             349.4                650.6
249 fF     tt      5                          29.9              -3.2             437.8                562.2
249 fF     ss      5                          26.8              -7.8             511.0                489.0
249 fF     ff      7                          30.5              -8.4             331.8                668.2
=========  ======  =========================  ================  ===============  ===================  ===================

The 133 fF cell failed only the four high-threshold cases from above at tt and ss, and at ff also three middle-threshold cases from above. The 249 fF cell added one low-threshold case from below at tt (symbol 31) and at ss (symbol 30), and failed the same seven at ff. At ss the 133 fF cell made the slowest decision 33 ps slower and cut the setup margin from 482.2 to 449.0 ps. ``kick_high_mv`` did not fall, because the cell leaves the pad as it was and only moves the reference gate with it.

The sweep shows why one RC cannot serve all three thresholds. The pad's kick peaks about 75 ps after the edge and then falls to about -7 mV between 110 and 170 ps, as the opposite phase resets. The internal node follows the rise but stays positive after it, because the slicer keeps drawing charge while its drains rise, and after the first 20 ps the resistor rather than the capacitor sets how far it moves. At the high threshold the pad's peak is only 10 mV against 25 mV at the low threshold, while the slicer's own charge falls only from 22 to 13 fC. In the copy of the bench at tt the low threshold from below failed once the mean difference between the two gates' kicks over the first 120 ps exceeded about 4.5 mV, and the high threshold from above failed once it fell below about 2 mV (it was already marginal at 3 to 4 mV in the unchanged slicer). No resistor and capacitor met both, down to 36 Ohm, and the NMOS capacitor did not change the result.

The strongarm bench drives both inputs through 50 Ohm. There the reference gate sits behind 123 Ohm and ``inp`` behind 50 Ohm, so the cell turns the common-mode kick into a differential error of the other sign. Each cell got one 5 mV case wrong at every threshold (``decision_errors`` 3 against 0), and in a copy of the bench at tt these were the three cases above threshold, decided low. At ss the 249 fF cell gave ``dec_5mv_worst_ps`` 4460 against 526.8, because the measurement then falls on the next cycle. ``cin_avg_ff`` stayed at 21.5 fF at tt and 21.3 fF at ss, and ``beyond_rail_mv`` at 87.2 and 87.5 mV. The kick rows went from 14.2, 12.4 and 9.4 mV to 12.0, 11.0 and 10.4 mV at ss (11.0, 9.5 and 6.9 mV at tt with 133 fF), but they now give the current drawn through the new resistor from the ``inn`` source rather than the kick at the gate. Neither cell was kept.
