Crossed corners
===============

The three sign-off corners move everything together: ss is slow transistors at 125 C with low supplies and high resistors and capacitors, ff is fast transistors at -40 C with high supplies and low resistors and capacitors. The specification's ranges (VDD 1.8 V and VDDQ 0.6 V, each within 5%, -40 to 125 C, tt, ss and ff, resistors and capacitors high or low) also allow corners that no sign-off corner covers. Before the corners count as closed, the shortest bench of every block runs once at four such crossings, outside CI.

Every figure here is from schematic simulation in ngspice. No block is extracted.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 8 8 10 44

   * - Crossing
     - Process
     - VDD (V)
     - VDDQ (V)
     - Temp (C)
     - Res, cap
     - What it finds
   * - ``ss_cold``
     - ss
     - 1.71
     - 0.57
     - -40
     - high
     - Thresholds rise as the temperature falls, so circuits with little overdrive (the slicer's PMOS pair near the top of its input range, ratioed latch writes) are slowest here, not at the hot ss corner. The junctions also clamp later, so nodes go further beyond the rails.
   * - ``ff_hot_low``
     - ff
     - 1.71
     - 0.57
     - 125
     - low
     - Leakage is largest, against the least drive that the supply range allows. Dynamic and weakly held nodes (word latches, keepers) droop most.
   * - ``ff_rc_high``
     - ff
     - 1.89
     - 0.63
     - 27
     - high
     - Fast transistors against slow resistors and capacitors: the driver's finger and series resistors against its fingers, the ladders' RC against the slicers' kick, the delay line's capacitors against its inverters.
   * - ``ss_rc_low``
     - ss
     - 1.71
     - 0.57
     - 27
     - low
     - Slow transistors against fast resistors and capacitors, the opposite split.

The two RC crossings keep the supplies of their transistor corner rather than the nominal ones, because a high supply makes fast transistors faster and a low one makes slow transistors slower, so the corner's own supply is the harsher of the two for each.

Runs
----

``benches/crossed.toml`` includes the sign-off configuration and adds the four crossings as ``[[corner]]`` entries. The sign-off tool accepts extra corners in an including configuration (``signoff validate`` reads it clean), and ``signoff sim ... --corner NAME`` picks a corner by its name. CI never sees these corners, because the file lies outside ``signoff/``. ``make crossed`` runs ``scripts/crossed.py``, which runs ``signoff sim benches/crossed.toml BENCH --corner CROSSING -j 1`` for every block at every crossing, two runs side by side. Each run's printed figures, its CPU seconds (the run and its children) and its exit status go to ``build/crossed/CROSSING/BENCH.txt``, with the run folder beside it.

The benches are the shortest of each block. ``delay_step`` stands for the delay line, because it took 467 CPU s at tt against 526 CPU s for ``delay_line``. ``cal_comparator`` and ``tx_ladder`` joined once they were in the library. The 68 runs took 6,258 CPU s in all (about 55 minutes with two side by side).

Targets
-------

Each block is held to its own target from the block table of the architecture, the figures of its bench at the nominal corners, and the lane's needs. Every transient bench is also held to the 100 mV node range (``beyond_rail_mv``). Where the architecture gives no number, the bound below is ours and says so.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Target
   * - retimer
     - every symbol clear of its mux window's 60 ps guard, no symbol wrong
   * - encoder
     - M path within 5 ps of H and L
   * - mux4
     - no pattern error
   * - predriver
     - complementary edges with overlap of the order of the nominal corners' (8 to 15 ps at tt); it has no limit of its own
   * - driver
     - at most 55 ohm in every level, within 15% level to level, both trims reaching 15 mV past their taps (3 sigma of the comparator's offset)
   * - pad
     - 200 fF at mid level (our bound: within 10%)
   * - channel_ac
     - 2.0 dB at 1 GHz, mutual capacitance 20% of the line's own
   * - clock_receiver
     - full CMOS swing (our bound: duty within 45 to 55%)
   * - delay line (``delay_step``)
     - no lost divider edge and no runt pulse across a code walk, range at least 1.7 UI (850 ps)
   * - reset_retimer
     - one starting edge over every release
   * - iq_divider
     - reset released on a known edge, four phases
   * - strongarm
     - no wrong decision, decision within 600 ps with 5 mV in
   * - rx_ladder
     - tap error, kickback included, under 5 mV
   * - demux
     - every word right but the known slicer-kickback threshold cases (8 or 9 of 24 at the nominal corners), positive setup and hold
   * - clock_path
     - no pairing failure, D monotonic over the code
   * - cal_comparator
     - no wrong decision, tap error under 3 mV
   * - tx_ladder
     - tap error under 3 mV

Results
-------

``ss_cold`` (ss, -40 C, low supplies)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The demux divider stops, and the slicer misses its decision time at the high threshold. Seven blocks that hold the node range at the sign-off corners go beyond it here.

.. list-table::
   :header-rows: 1
   :widths: 13 45 9 7 26

   * - Bench
     - Key figures
     - Node range (mV)
     - CPU s
     - Works, own target
   * - ``retimer``
     - window violations 0 of 67 edges, symbol errors 0, capture setup / hold 2522 / 266 ps
     - 173.9
     - 144.7
     - works, met; node range missed (known)
   * - ``encoder``
     - M path against H and L 4.4 ps
     - 121.9
     - 64.2
     - works, met; node range missed
   * - ``mux4``
     - pattern errors 0 of 28, slowest delay 284 ps
     - 123.8
     - 20.7
     - works, met; node range missed
   * - ``predriver``
     - delay rise / fall 276 / 287 ps, overlap rise / fall 4.2 / -11.0 ps
     - 97.4
     - 13.7
     - works, met
   * - ``driver``
     - Rout max 39.2 ohm, spread 11.3% mid / 9.0% trimmed, trim margins 36.9 / 27.5 mV, ratio trimmed 0.992
     - 81.8
     - 71.0
     - works, met
   * - ``pad``
     - 210 / 205 / 203 fF at 0, VDDQ/2, VDDQ
     - no transient
     - 2.2
     - met
   * - ``channel_ac``
     - loss at 1 GHz 2.01 dB, mutual ratio 0.201
     - no transient
     - 3.2
     - met
   * - ``clock_receiver``
     - delay rise / fall 199 / 226 ps, duty 52.7%
     - 115.7
     - 23.0
     - works, met; node range missed (known)
   * - ``delay_step``
     - divider edges 282 / 282, runt pulses 0, D at codes 0 / 64 / 127 2715 / 3501 / 4329 ps
     - 635.4
     - 518.7
     - works, met (range 1614 ps); node range missed (known)
   * - ``reset_retimer``
     - distinct start edges 1, divider setup / hold margin 455 / 545 ps
     - 144.6
     - 119.8
     - works, met; node range missed
   * - ``iq_divider``
     - reset ok 1, clock to ph0 452 ps, ph0 duty 45.6%
     - 138.8
     - 12.1
     - works, met; node range missed
   * - ``strongarm``
     - decision with 5 mV, low / middle / high 591 / 605 / 834 ps, decision errors 0, kick 12.7 / 9.9 / 5.9 mV
     - 111.1
     - 16.0
     - works; misses 600 ps at the high threshold; node range missed
   * - ``rx_ladder``
     - tap errors 0.64 / 0.63 / 0.38 mV
     - 131.5
     - 57.5
     - works, met; node range missed
   * - ``demux``
     - no figure: ``ck250`` rises once and never falls, so the word measures find nothing
     - void
     - 283.7
     - fails: the divider stops
   * - ``clock_path``
     - D at codes 0 / 127 2771 / 4394 ps, pairing failures 0
     - 229.6
     - 121.6
     - works, met; node range missed (known)
   * - ``cal_comparator``
     - wrong decisions 0, tap error at the edges 0.12 mV, valid after 4.70 ns
     - 124.8
     - 57.6
     - works, met; node range missed
   * - ``tx_ladder``
     - tap errors 0.11 / 0.11 mV
     - 77.9
     - 26.4
     - met

``ff_hot_low`` (ff, 125 C, low supplies)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every block works. The word latches droop by 119 mV over their hold, against 24 mV at ss, and two calibration blocks go 2 mV past the node range.

.. list-table::
   :header-rows: 1
   :widths: 13 45 9 7 26

   * - Bench
     - Key figures
     - Node range (mV)
     - CPU s
     - Works, own target
   * - ``retimer``
     - window violations 0 of 64 edges, symbol errors 0, capture setup / hold 2525 / 271 ps
     - 147.5
     - 166.8
     - works, met; node range missed (known)
   * - ``encoder``
     - M path against H and L 2.2 ps
     - 81.4
     - 76.7
     - works, met
   * - ``mux4``
     - pattern errors 0 of 28, slowest delay 208 ps
     - 75.0
     - 21.8
     - works, met
   * - ``predriver``
     - delay rise / fall 228 / 216 ps, overlap rise / fall 12.6 / 8.7 ps
     - 70.9
     - 17.4
     - works, met
   * - ``driver``
     - Rout max 37.2 ohm, spread 10.5% mid / 12.7% trimmed, trim margins 27.9 / 32.8 mV, ratio trimmed 0.994
     - 61.2
     - 71.0
     - works, met
   * - ``pad``
     - 200 / 195 / 195 fF at 0, VDDQ/2, VDDQ
     - no transient
     - 2.2
     - met
   * - ``channel_ac``
     - loss at 1 GHz 2.01 dB, mutual ratio 0.201
     - no transient
     - 3.4
     - met
   * - ``clock_receiver``
     - delay rise / fall 151 / 136 ps, duty 48.5%
     - 104.3
     - 25.6
     - works, met; node range missed (known)
   * - ``delay_step``
     - divider edges 282 / 282, runt pulses 0, D at codes 0 / 64 / 127 2041 / 2653 / 3321 ps
     - 355.6
     - 583.1
     - works, met (range 1281 ps); node range missed (known)
   * - ``reset_retimer``
     - distinct start edges 1, divider setup / hold margin 649 / 351 ps
     - 76.6
     - 125.8
     - works, met
   * - ``iq_divider``
     - reset ok 1, clock to ph0 337 ps, ph0 duty 48.0%
     - 74.6
     - 12.1
     - works, met
   * - ``strongarm``
     - decision with 5 mV, low / middle / high 353 / 359 / 378 ps, decision errors 0, kick 16.8 / 14.6 / 11.1 mV
     - 90.0
     - 15.2
     - works, met
   * - ``rx_ladder``
     - tap errors 1.44 / 1.21 / 0.78 mV
     - 94.7
     - 59.4
     - works, met
   * - ``demux``
     - pattern errors 8 of 144, threshold cases wrong 8 of 24, setup / hold 613 / 1245 ps, word droop 119 mV
     - 260.5
     - 299.8
     - works, met apart from the known threshold cases; node range missed (known)
   * - ``clock_path``
     - D at codes 0 / 127 2063 / 3348 ps, pairing failures 0
     - 185.2
     - 125.8
     - works, met; node range missed (known)
   * - ``cal_comparator``
     - wrong decisions 0, tap error at the edges 0.07 mV, valid after 2.01 ns
     - 102.3
     - 59.5
     - works, met; node range missed
   * - ``tx_ladder``
     - tap errors 0.06 / 0.07 mV
     - 101.6
     - 31.3
     - met; node range missed

``ff_rc_high`` (ff transistors, resistors and capacitors high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every block works and meets its own target. Only the blocks already listed for the node range go beyond it.

.. list-table::
   :header-rows: 1
   :widths: 13 45 9 7 26

   * - Bench
     - Key figures
     - Node range (mV)
     - CPU s
     - Works, own target
   * - ``retimer``
     - window violations 0 of 64 edges, symbol errors 0, capture setup / hold 2523 / 273 ps
     - 162.1
     - 159.6
     - works, met; node range missed (known)
   * - ``encoder``
     - M path against H and L 3.7 ps
     - 89.9
     - 75.6
     - works, met
   * - ``mux4``
     - pattern errors 0 of 28, slowest delay 174 ps
     - 87.8
     - 20.2
     - works, met
   * - ``predriver``
     - delay rise / fall 186 / 182 ps, overlap rise / fall 9.1 / 10.4 ps
     - 77.8
     - 15.2
     - works, met
   * - ``driver``
     - Rout max 36.7 ohm, spread 4.3% mid / 5.4% trimmed, trim margins 31.5 / 38.0 mV, ratio trimmed 0.990
     - 64.3
     - 69.4
     - works, met
   * - ``pad``
     - 195 / 191 / 190 fF at 0, VDDQ/2, VDDQ
     - no transient
     - 2.2
     - met
   * - ``channel_ac``
     - loss at 1 GHz 2.01 dB, mutual ratio 0.201
     - no transient
     - 3.6
     - met
   * - ``clock_receiver``
     - delay rise / fall 135 / 118 ps, duty 48.3%
     - 119.9
     - 25.4
     - works, met; node range missed (known)
   * - ``delay_step``
     - divider edges 282 / 282, runt pulses 0, D at codes 0 / 64 / 127 1719 / 2244 / 2814 ps
     - 452.2
     - 498.2
     - works, met (range 1096 ps); node range missed (known)
   * - ``reset_retimer``
     - distinct start edges 1, divider setup / hold margin 702 / 298 ps
     - 92.6
     - 134.5
     - works, met
   * - ``iq_divider``
     - reset ok 1, clock to ph0 278 ps, ph0 duty 48.0%
     - 79.8
     - 13.2
     - works, met
   * - ``strongarm``
     - decision with 5 mV, low / middle / high 300 / 309 / 334 ps, decision errors 0, kick 22.4 / 19.7 / 14.3 mV
     - 91.7
     - 17.5
     - works, met
   * - ``rx_ladder``
     - tap errors 0.81 / 0.49 / 0.22 mV
     - 95.8
     - 69.7
     - works, met
   * - ``demux``
     - pattern errors 8 of 144, threshold cases wrong 8 of 24, setup / hold 686 / 1210 ps, word droop 28 mV
     - 319.2
     - 255.1
     - works, met apart from the known threshold cases; node range missed (known)
   * - ``clock_path``
     - D at codes 0 / 127 1734 / 2836 ps, pairing failures 0
     - 207.6
     - 118.1
     - works, met; node range missed (known)
   * - ``cal_comparator``
     - wrong decisions 0, tap error at the edges 0.12 mV, valid after 1.74 ns
     - 93.6
     - 55.2
     - works, met
   * - ``tx_ladder``
     - tap errors 0.11 / 0.11 mV
     - 93.6
     - 28.2
     - met

``ss_rc_low`` (ss transistors, resistors and capacitors low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The demux reads three ordinary symbols wrong and the slicer misses its decision time at the high threshold. Five blocks that hold the node range at the sign-off corners go beyond it here.

.. list-table::
   :header-rows: 1
   :widths: 13 45 9 7 26

   * - Bench
     - Key figures
     - Node range (mV)
     - CPU s
     - Works, own target
   * - ``retimer``
     - window violations 0 of 65 edges, symbol errors 0, capture setup / hold 2522 / 271 ps
     - 154.4
     - 150.5
     - works, met; node range missed (known)
   * - ``encoder``
     - M path against H and L 3.5 ps
     - 104.0
     - 70.4
     - works, met; node range missed
   * - ``mux4``
     - pattern errors 0 of 28, slowest delay 278 ps
     - 103.2
     - 19.6
     - works, met; node range missed
   * - ``predriver``
     - delay rise / fall 286 / 282 ps, overlap rise / fall 6.5 / -5.0 ps
     - 79.7
     - 15.5
     - works, met
   * - ``driver``
     - Rout max 36.9 ohm, spread 14.7% mid / 14.8% trimmed, trim margins 32.1 / 31.1 mV, ratio trimmed 0.996
     - 74.2
     - 66.2
     - works, met (spread within 0.3 points of 15%)
   * - ``pad``
     - 215 / 209 / 208 fF at 0, VDDQ/2, VDDQ
     - no transient
     - 1.7
     - met
   * - ``channel_ac``
     - loss at 1 GHz 2.01 dB, mutual ratio 0.201
     - no transient
     - 3.2
     - met
   * - ``clock_receiver``
     - delay rise / fall 174 / 191 ps, duty 51.7%
     - 103.6
     - 22.6
     - works, met; node range missed (known)
   * - ``delay_step``
     - divider edges 282 / 282, runt pulses 0, D at codes 0 / 64 / 127 2688 / 3491 / 4342 ps
     - 579.1
     - 460.5
     - works, met (range 1654 ps); node range missed (known)
   * - ``reset_retimer``
     - distinct start edges 1, divider setup / hold margin 468 / 532 ps
     - 145.8
     - 108.9
     - works, met; node range missed
   * - ``iq_divider``
     - reset ok 1, clock to ph0 444 ps, ph0 duty 46.1%
     - 120.0
     - 11.4
     - works, met; node range missed
   * - ``strongarm``
     - decision with 5 mV, low / middle / high 531 / 545 / 622 ps, decision errors 0, kick 13.1 / 10.9 / 7.3 mV
     - 94.8
     - 15.2
     - works; misses 600 ps at the high threshold
   * - ``rx_ladder``
     - tap errors 1.20 / 1.04 / 0.75 mV
     - 106.0
     - 51.6
     - works, met; node range missed
   * - ``demux``
     - pattern errors 11 of 144, threshold cases wrong 8 of 24, setup / hold 417 / 1333 ps, word droop 2 mV
     - 269.7
     - 248.1
     - fails: three ordinary symbols wrong; node range missed (known)
   * - ``clock_path``
     - D at codes 0 / 127 2738 / 4400 ps, pairing failures 0
     - 201.8
     - 114.0
     - works, met; node range missed (known)
   * - ``cal_comparator``
     - wrong decisions 0, tap error at the edges 0.09 mV, valid after 3.57 ns
     - 97.7
     - 56.6
     - works, met
   * - ``tx_ladder``
     - tap errors 0.08 / 0.09 mV
     - 76.0
     - 28.1
     - met

Failures
--------

Demux divider stops at ``ss_cold``
   ``ck250`` rises once after the reset and then stays high, so no word is delivered and the bench's word measures find nothing (the run fails). The divider's master writes ``dv_x`` through a minimum transmission gate (0.42 um each side) against the weak feedback inverter (0.42/1 um). At -40 C and 1.71 V the gate lifts ``dv_x`` only to 0.62 to 0.65 V against the feedback's NMOS, below the switching point of the inverter that drives ``dv_m``, so ``dv_m`` never falls. The write must win at the cold slow corner: a wider write gate or a feedback that is cut while the gate is open, with the demux and demux_reset benches rerun at every corner and crossing.

Demux reads ordinary symbols wrong at ``ss_rc_low``
   Besides 8 of the 24 threshold cases (now the high threshold from above and the low one from below), three symbols at level 3 that follow level 0 or 1, 95 mV above the high threshold once settled, read the high bit low (11 bits wrong of 144). The cause is not isolated. The high-threshold slicer is the slowest one at this crossing (622 ps with 5 mV in), and all four high-threshold cases from above fail here, which they do at no sign-off corner. A demux run at ``ss_rc_low`` that probes the slicer inputs and the high slicers' latches at those symbols is the next step.

Slicer decision time at the high threshold
   With 5 mV in, the StrongARM decides in 834 ps at ``ss_cold`` and 622 ps at ``ss_rc_low`` at the 5/6 VDDQ threshold, against the architecture's 600 ps at ss (527 ps at the hot ss corner). The PMOS pair sees the least gate drive at the top of its input range, and the threshold voltage rises as the temperature falls, so the pair's current is smallest at the cold slow corner. Whether the demux still captures the slow decision at ``ss_cold`` cannot be judged while its divider stops. At ``ss_rc_low`` the capture keeps 417 ps of setup. The target needs more pair current at the top of the input range, for example a wider pair and tail at the same gate area.

Node range
   Beyond the blocks already listed as open, encoder (121.9 mV), mux4 (123.8 mV), strongarm (111.1 mV), reset_retimer (144.6 mV), iq_divider (138.8 mV), rx_ladder (131.5 mV, slicer nodes) and cal_comparator (124.8 mV) go more than 100 mV beyond a rail at ``ss_cold``, and encoder, mux4, reset_retimer, iq_divider and rx_ladder again at ``ss_rc_low`` (103 to 146 mV). cal_comparator (102.3 mV) and tx_ladder (101.6 mV) go just beyond it at ``ff_hot_low``. The worst nodes are the IQ divider's gated clock (``ckm_p``, shared by reset_retimer), the encoder and mux4 stack and select nodes, and the slicers' ``qb``, ``xb`` and SR latch nodes. We read this as the slow devices that restore these nodes being weakest at ss, while at 27 C and below the junctions need more forward voltage to clamp than at 125 C, so the heat of the ss sign-off corner hid the overshoot. The fast corner at -40 C has strong restoring devices. Each block needs the node range closed at the crossings as well as at the sign-off corners.

The word latches droop by 119 mV over their 3.5 ns hold at ``ff_hot_low`` (24 mV at ss), which still reads right.

After the runs
--------------

The demux changed after the crossings above were run, and its crossed figures were taken again.

- The demux divider's master now closes its loop from ``dv_mb`` through a second minimum transmission gate that is shut while ph90 is high, so its write meets no feedback. At ``ss_cold`` ``dv_x`` reaches 1.708 V and ``ck250`` rises every 4.000 ns (``demux`` bench, 295 CPU s). The bench then reads 11 of 144 bits wrong there and still 11 at ``ss_rc_low``, with the old slicer. In every wrong bit the slicer's output is already wrong at the capture edge and still wrong 400 ps later, so the demux latches what the slicers hold. The bench places the slicer clock about 280 ps into each 450 ps flat symbol, and at these crossings the slicer resolves 300 to 400 ps after its edge, after the pad has started towards the next symbol (10 of the 11 wrong bits precede a symbol across the threshold). With the pattern 150 ps later in a scratch copy of the bench, the errors at ``ss_rc_low`` fell to the four low-threshold kickback cases. The cause is the slicer's decision time against the bench's fixed data phase, not the demux. The bench now prints no figure whose measures failed (``measures_failed``).
- A slicer resized for its offset (half tail, wider pair and latch) was run at the four crossings and in the lane. It decided 5 mV at the high threshold in 1012 ps at ``ss_cold`` and 716 ps at ``ss_rc_low``, and the lane made 4 bit errors at ss with it, so it was not kept (attempt 3 of ``strongarm_offset_sigma_mv`` in ``doc/attempts``). The slicer figures in the tables above are those of the slicer in the design.
