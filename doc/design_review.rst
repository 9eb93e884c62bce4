Design review
=============

The plan of the lane was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases through it by hand and reported faults with a failing case each. A second review of the plan added five cases (S1 to S5). Every fault is listed below with its severity, the fix that the design carries, and the test or run that covers it. Where that test or run does not exist yet, the row says so, and the part stands in ``signoff/pending``.

Figures quoted here come from schematic simulations, except those that say extracted (the driver, drawn in the last section), and name their run. "The CI run" is ``signoff run signoff/lane.toml`` on a clean clone of commit 9dd5843. Runs are repeated with the make targets named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two trim codes set one PU/PD ratio, so levels +1 and +2 cannot both be placed (ratio 0.80 at tt after a PU-then-PD search).
     - fatal
     - ``trim_down`` on the legs of M_N sets level +1 alone, ``trim_up`` on the legs of M_P sets level +2 alone, H and L hold ``trim_fixed``. Two independent searches.
     - ``trim`` bench: the C library's level search runs in the logic under Icarus against decisions of the transistor calibration comparator on the predriver, driver (schematic), pad and tap ladder, and the ratio is measured with the codes it wrote. In the CI run of 5b8c143 the ratio after trim is 0.9696 to 0.9961 over tt, ss and ff at -40 and 125 C and VDDQ 0.57 and 0.63 V (before trim 0.8646 to 0.9701), and 0.9608 to 0.9973 over the 8 mismatch samples at tt, with the driver's fingers each drawing their own mismatch (rows ``rlm_after_trim`` and ``rlm_after_trim_mismatch``). The two searches move independently: trim_down ends between codes 10 and 20 and trim_up between 11 and 21. The ``driver`` bench shows both trims monotonic at every corner.
   * - R2
     - A phase code found at one corner misses the sampling instant at another, because the clock path delay D scales from 0.7 to 1.6 of typical.
     - fatal
     - The model takes D against the code from block runs of the clock path at its corner, the logic and the C library train the phase on the model in the cocotb bench, and the lane bench runs the transistor lane with that code. 7-bit shunt-capacitor delay line (see S1).
     - Lane bench in the CI run of 5b8c143 (``python3 -m model.bench --lane``): the codes trained on the model were 68, 44 and 83 at tt, ss and ff, and the transistor lane made 0 errors in 254 bits at each corner (row ``prbs_corners``), with its slicer clock edges -151.8, -142.5 and -112.7 ps from the middle eye's centre where the model predicted -138.6, -142.6 and -99.2 ps (the edge leads the centre by about the slicers' aperture). The lane's own phase search is no longer run in the bench.
   * - R3
     - A calibration that cannot succeed ends as done (stuck comparator, VDDQ beyond trim range).
     - serious
     - Decision-valid with a time-out, failure when a polarity ends at a rail.
     - Logic bench cases ``vddq_beyond_trim_range``, ``vddq_just_out_with_offset``, ``broken_comparators_flagged`` (stuck low and stuck high among others) and ``comparator_never_answers`` (the model at its design values, ``make logic``): each ends flagged in ``tx_result`` with its own status and no hang. The transistor calibration comparator (``cal_comparator``: track and hold ahead of a PMOS StrongARM, SR latch and valid) makes no wrong decision at 1 mV around either tap in either swap at tt, ss and ff, with valid 2.0 to 2.8 ns after the clock (``cal_comparator`` bench), and the trim bench runs the engine's time-out path against its real valid.
   * - R4
     - The PRBS checker passes a dead lane and counts one error three times.
     - serious
     - Loss of signal on an all-zero word, a self-running checker, an rx_ck250 activity count.
     - Logic bench cases ``all_zero_stream_loss_of_signal`` (loss of signal on the stuck lane only), ``one_bit_error_counted_once`` and ``stopped_receive_clock`` (activity low, snapshot sequence still running, the library ends with ``rx_clock_stopped``).
   * - R5
     - A binary code change in a tap-select line can cut a runt pulse and rotate the divider.
     - serious
     - Shunt-capacitor delay line with no tap multiplexer. The code moves one LSB a step, when every lane is idle.
     - ``delay_step`` bench: the code walks 0 to 127 and back one LSB at a time, across the 63 to 64 carry, while the clock runs. 282 of 282 divider edges were counted and no pulse was shorter than 300 ps, at tt, ss and ff (``make delay``). The idle rule is in the logic's phase walker, which since the link between two dies takes the far transmitter's state: logic bench case ``phase_held_by_far_traffic`` shows the far die's fabric traffic holding the code and its window freeing it.
   * - R6
     - The TX half-cycle handover from RTL fails setup at ss.
     - serious
     - The retimer captures ``tx_d16`` a full 250 MHz cycle after its launch edge.
     - ``retimer`` bench: 2509 ps of setup and 288 ps of hold on the capture at tt, and every symbol clear of its mux window's 60 ps guard at tt, ss and ff. Flow port budgets are pending.
   * - R7
     - StrongARM outputs return to zero before the demux captures them.
     - serious
     - An SR latch after every StrongARM, and phase k captured by phase k+2.
     - ``demux`` bench with twelve real slicers and a 5 mV decision (``make demux-margins``): 489 ps of setup and 1313 ps of hold at ss, 690 and 1201 ps at ff. The bench reads every word correctly at tt and ss. At ff three high-threshold decisions 5 mV above the threshold come out low, a slicer kickback fault that stays open (see the design failures).
   * - R8
     - Alignment has nothing to lock to, and divider start-up states are unknown.
     - serious
     - Framing word (eight symbols at level 0, eight at level 3), dividers reset on a known edge.
     - Logic bench case ``framing_all_16_rotations``: the matcher finds each of the 16 rotations and the word is right at the rotation found. The lane bench prints the rotation trained on the model beside the position it finds by correlation, but does not carry it, because the transistor lane ends at ``rx_d24`` and the model's receive pipeline is not timed to the transistors' (``trained_alignment`` in ``signoff/pending``). The receive dividers start on a known edge through ``reset_retimer`` (L8).
   * - R9
     - Clock edges couple onto the neighbours' sampling instants.
     - serious
     - Grounded shields between the clock pair and the data lines in the channel model.
     - ``channel_ac`` and ``channel_pulse`` benches (``make channel``): 2.01 dB at 1 GHz, crosstalk from a data neighbour of -35.9 dB near end and -36.1 dB far end at 1 GHz, no coupling from the clock pair to the data lines, and the pulse within 0.12% of the inverse FFT of S21. The model bench's 16 lanes include lanes 7 and 8 beside the shielded clock pair, with the clock's coupling from the ``forward`` block run; in the CI run the middle eye of lane 7 at ss lost 4.0 mV to crosstalk against 7.6 mV for lane 3 with two data neighbours.
   * - R10
     - The timing budget was optimistic (outer eyes spread by 1.61 tau, slicer load, delay-line step).
     - minor
     - Budget each eye, count the 12 slicer inputs in the receive node, 25 ps step at ss.
     - ``eye_width_ui`` from the lane at ss on the trained codes, 0.684 UI in the CI run, and the model's timing budget (0.718 UI at ss). ``delay_line`` bench: largest step 21.6 ps at ss (``make delay``). The 12 slicers (about 21 fF each, averaged over a cycle) are in the receive node of every lane run.
   * - R11
     - An offset target equal to the limit fails on half of all seeds.
     - minor
     - Design target 4.8 mV with input devices near 4 um2.
     - ``offset`` bench, 30 mismatch samples at tt: sigma 7.06 mV at the VDDQ/6 common mode, 5.28 mV at VDDQ/2 and 3.24 mV at 5 VDDQ/6, so the design target was missed at the low threshold and the row fails. A half tail with a wider pair and latch reached 4.68 mV but made the lane err at ss (three attempts in ``doc/attempts``; ``strongarm_offset_sigma_mv`` in ``signoff/pending``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A delay line of exactly 1 UI at ff cannot hold a whole eye plus drift: an eye centred at an end of the range leaves about 10 ps of margin, and re-trim cannot jump 1 UI.
     - serious
     - Range of at least 1.7 UI at ff with a 7-bit code, so the step at ss stays under 25 ps. Training on windows with both edges belongs to the C library.
     - ``delay_line`` bench: range 1334 ps at tt, 1699 ps at ss and 1060 ps (2.1 UI) at ff, largest step 21.6 ps at ss, monotonic at every corner (``make delay``). The library's phase training takes only a window with a failing point on each side. In the CI lane run the phase codes trained on the model were 82, 56 and 36 at tt, ss and ff, and the transistor lane ran without error at each, so the trained code sits inside the range at every corner.
   * - S2
     - A search whose one polarity flips inside the range and whose other ends at a rail is reported as trimmed.
     - serious
     - Failure when either polarity ends at a rail without a flip. Trim range sized for the level spread plus 3 sigma of comparator offset.
     - Logic bench case ``vddq_just_out_with_offset``: with 10 mV of comparator offset one polarity flips inside the range and the other ends at a rail, and the lane is flagged out of range.
   * - S3
     - The fabric cannot tell when an idle window has ended, so data and re-trim collide.
     - serious
     - A ``tx_ready`` output per lane, low from the start of calibration until codes and data path are restored.
     - Logic bench case ``retrim_idle_withdrawn``: ``tx_idle`` falls during a level re-trim, the previous codes and the data path come back at the next step, and the fabric, held by ``tx_ready``, loses and repeats no word.
   * - S4
     - ``rx_word`` has no defined clock at the fabric interface.
     - serious
     - A 125 MHz receive word clock from ``rx_ck250``, with ``rx_word`` and ``rx_valid`` synchronous to it and constrained in the flow.
     - Logic bench case ``rx_word_at_rx_clock_phases``: ``rx_word`` read on ``rx_ck125`` is right at several phases of ``rx_ck250`` against ``pclk``. The flow's constraints on it are pending with the flow.
   * - S5
     - Sixteen demux dividers can start in opposite states, halving the RTL's capture window.
     - serious
     - The demux divider has a reset shared by the module, released on a known edge.
     - ``demux`` bench reset case, and ``divider_reset`` is one register bit for the module (logic bench case ``register_reset_values``). The module-level distribution and its skew in the ``rx_d24`` budget are pending with the flow.

Review of the landed lane
-------------------------

The landed blocks and the lane bench were read as netlists, and the lane deck was profiled in ngspice at tt. The findings L1 to L9 are those of the review; P1 to P4 were found while they were repaired. Figures come from schematic runs and name the bench and corner that made them. The lane's figures are those of the CI run of ``signoff run signoff/lane.toml`` on a clean clone, listed in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The lane cannot finish a run: 0.44 simulated ns a CPU minute, 6.1 to 6.6 Newton iterations a time point, a third of each run compares nothing.
     - fatal
     - KLU with device bypass and trapezoidal integration (20 ps largest step), the pads on the kit's ESD diode models (see the design failures), the first word standing on ``tx_d16`` from the start, alignment by correlation instead of a framing word in every run, and a stop 7 ns after the last symbol. The retimer went from 562 to 326 devices. Later, two runs a corner instead of three, every run but the last filling its words exactly, a stop 10 ns after the last compared symbol (the worst word latency seen was 9.2 ns, at ss), and KLU in the phase run (the same divider edges within 0.002 ps) brought ff from 45.1 to 38.6 CPU minutes in the CI run (28.8 at tt, 23.7 at ss). The two runs now split the 127 symbols 64 and 63, because the longer run sets the bench's wall time and the words padded after a run's last symbol cost no simulated time.
     - ``cpu_s`` and each run's simulated ns, time points and Newton iterations, printed by the lane bench at every corner (see the README). ``make lane-options``: a 30-symbol run with the lane's options and one with the options as landed (Sparse, Gear, 5 ps) give the same bits and eyes within 2 mV. With the final blocks at tt the two runs gave the same 60 bits and eyes within 0.12 mV, and over the 30 compared symbols the slicer input differed by 4.3 mV at its worst instant (0.47 mV rms); the lane's options took 499 CPU s against 1374 CPU s. Before the first symbol reaches the receive pad the two start-ups differ by up to 0.45 V, so the comparison window starts at the first compared symbol. A first check of 16 symbols (no level 1 among them) gave the same bits and eyes within 0.15 mV.
   * - L2
     - The driver gives 68 to 99 ohm at ss and varies by 46% with level, which costs the ss eye about 0.15 UI.
     - fatal
     - Segments of L = 0.2 um fingers (12 main fingers and binary legs of 1 to 16), each finger with its own ``res_high_po`` at the pull-up source or the pull-down drain, behind a shared 18.3 ohm ``res_high_po`` to the pad. The finger resistor at the pull-up source takes gate drive only while static current flows (levels 1 and 2), which brings level 3 into line with level 0. The static current at levels 1 and 2 is 8.2 and 7.7 mA at tt (2.5 mA as landed, 11.7 mA with the first repair).
     - ``driver`` bench: 43.3 to 48.8 ohm at ss, and a level-to-level spread of 7.9% (tt), 12.6% (ss) and 5.4% (ff) at mid code and 9.2%, 13.3% and 7.1% at the trimmed codes. The first repair (shared 26 ohm resistor only) gave 16.2% at ss at the trimmed codes. At ss with VDDQ at 0.63 V the spread is 20.2% at mid code (17.1% trimmed); the aim covers the three nominal corners. ``eye_width_ui`` at ss from the lane.
   * - L3
     - At ff, code 0 of ``trim_up`` leaves level 2 only 8 mV below its target, so a comparator offset over 8 mV puts one polarity at the rail.
     - serious
     - At L = 0.2 um both middle levels err the same way over the corners, so one pull-up to pull-down ratio centres both trims. The main leg is 12 of 28 fingers.
     - ``driver`` bench at tt, ss and ff, each at -40 and 125 C and at VDDQ 0.57 and 0.63 V: codes 0 and 31 reach at least 25.3 mV past their target on both sides at all eleven conditions, and the step at the trimmed code is at most 2.8 mV. ``trim`` bench with 8 mismatch samples at tt: every search ended trimmed, ratio 0.9656 to 0.9913.
   * - L4
     - Slicer kickback of about 12 mV flips decisions near a threshold. The voltage budget of the plan allows 10 mV for three slicers' kick, against 27 to 31 mV measured on the pad in the ``demux`` bench.
     - serious
     - Not repaired. Four attempts at block level (cross-coupled capacitors, complementary dummies, reshaped edges, a matched RC on the reference input) failed, because the kick is common-mode charge on a soft pad against a stiff tap (see the design failures). A preamplifier or a track-and-hold ahead of the slicers would change the architecture.
     - ``demux`` bench, now approaching every threshold from above and below at 5 mV on every phase with the pad cell on the node and printing the kick: 8, 9 and 8 of 24 threshold cases wrong at tt, ss and ff, ``kick_high_mv`` 29.8, 26.7 and 30.5 (``slicer_kickback`` in ``signoff/pending``). The lane itself made no error at any corner.
   * - L5
     - A demux divider node is over-stressed (2.1 to 2.24 V).
     - serious
     - The divider's master samples through a transmission gate with a weak feedback and drives ``dv_m`` from an inverter, the retimed reset sits at the bottom of the slave NAND, and the word gate is a NAND2 with a transmission gate and PMOS pull-ups.
     - ``demux`` and ``demux_reset`` benches at tt, ss and ff: every divider, reset and word-gate node within 87 mV of the rails (``dv_m`` was 2.24 V). The demux's clocked-inverter capture latches still reach 225 to 364 mV beyond a rail (``node_range`` in ``signoff/pending``, see P4).
   * - L6
     - A level re-trim decides on a live line.
     - serious
     - Majority of several decisions a step, clocked in the quiet part of the UI.
     - Logic bench case ``retrim_20_without_drift`` (model at design values, 9 mV of near-end crosstalk from each live neighbour on the comparator input): over 20 re-trims of lane 5 with PRBS on lanes 4 and 6 its codes moved from (16, 15) to (15, 14), within one step. A majority of 5 alone let them walk 2 to 6 steps, so a re-trim takes 7 decisions a step and moves the code through a filtered estimate (see the design failures). Timing the comparator clock to the quiet part of the UI waits for the transistor calibration comparator.
   * - L7
     - The clock path delay drifts by 10 to 16 LSB from -40 to 125 C at tt, more than the 40 ps budgeted between trainings.
     - serious
     - D against code and temperature at every process corner goes into the model, and the library's phase re-trim follows it one LSB a step while every lane is idle.
     - ``clock_path`` bench, ``make drift``: from -40 to 125 C, D moves by 77, 113 and 168 ps at codes 0, 64 and 127 at tt (7 to 16 LSB), 114 to 203 ps at ff (13 to 23 LSB) and -20 to 58 ps at ss. The model takes D against code from five codes at the corner's temperature and its drift from codes 0 and 127 at the far end of the range. Its bench's corner suite trains four lanes at 27 C and takes them to -40 and to 125 C in steps of at most 20 C with the phase re-trim running: the worst sampling offset is 13.2, 17.1 and 12.2 ps at tt, ss and ff, held by the project's own row ``phase_drift_offset`` (at most 50 ps) in the CI run.
   * - L8
     - ``divider_reset`` released near a forwarded-clock edge can start the dividers on either of two edges 1 ns apart.
     - serious
     - ``reset_retimer``, two flops on the delayed forwarded clock with an asynchronous clear, once for the module, a retiming latch in the IQ divider that is open while its clock is low, and in the demux a flop of transmission-gate latches on the rising ``ph180`` edge, cleared directly by the reset, ahead of the divider.
     - ``reset_retimer`` bench: 100 releases 10 ps apart over one clock period start ph0 on the same edge at tt, ss and ff (``distinct_start_edges = 1``), with 482 to 706 ps of setup to the divider. ``demux_reset`` bench: 200 releases 10 ps apart over one 2 ns period start ``ck250`` on the same edge at ss and ff (``distinct_start_edges = 1``, no failed run), with 156 to 232 ps (ss) and 294 to 351 ps (ff) from the retimed release to the ``ph270`` edge.
   * - L9
     - The lane bench could read results of earlier runs (``--reuse``).
     - minor
     - Removed. Every run writes its deck and raw file anew.
     - Nothing left to cover.
   * - P1
     - ``Cw_pad`` in ``tx_lane.sp`` might count the driver's own output wire twice.
     - minor
     - They are two wires: ``Cw_out`` in the driver is the bus joining the segments' drains (now on the internal node ``seg``), and ``Cw_pad`` is the route from the driver's edge to the bump.
     - Comments beside both.
   * - P2
     - ``make channel`` fails on a fresh machine, because matplotlib is not installed.
     - minor
     - matplotlib is in ``requirements.txt``.
     - ``.ci/run`` installs it.
   * - P3
     - The phase search assumes that the eye centre sits on the forwarded clock's pad crossing.
     - serious
     - The lane prints the sampling point's offset from the eye centre at every corner. A correction is needed only where it exceeds 0.1 UI.
     - The CI lane run: -9.7 ps at tt, +9.4 ps at ss and -7.4 ps at ff, all within 0.02 UI, so the search applies no correction.
   * - P4
     - Nodes of ordinary gates go 100 to 540 mV beyond the rails in the block benches.
     - serious
     - Bench stimuli were mended where the bench itself overshot (50 ps ideal ramps into unloaded stand-ins, data changing inside the mux windows, a receive pad without its pad cell). The predriver's NOR-gated legs became NAND and inverter, and the IQ divider's tails and gating were reworked. The mux4 stacks were reordered with a hold on the bottom node, the encoder's H and L gates became stack-free pass gates with slow rising edges, the retimer's launch inverters were halved, the slicer got tail-to-drain capacitors for the pair's turn-on charge and holders on its SR latch stacks, and the clock receiver's output stage was made smaller. The delay line's plates, the demux's capture latches and the retimer's latches remain (see the design failures).
     - Each block bench's ``beyond_rail_mv`` at tt, ss and ff. Within 100 mV: driver (62 to 82 mV over eleven conditions), predriver (73 to 83), reset_retimer (82 to 91), iq_divider (84 to 99), channel_pulse (46), mux4 (91 to 92), encoder (94 to 98), strongarm (87 to 88) and rx_ladder (92 to 98). Beyond it, each after three recorded attempts: delay_line 463 to 554, delay_step 479 to 535, clock_path 200 to 230, clock_receiver 105 to 119 (the line's plates as its load), demux 225 to 364, demux_reset 221 to 324 and retimer 153 to 165 mV (``node_range`` in ``signoff/pending``).
   * - P5
     - The delayed clock ``ckd`` carried no wire estimate in the lane, the clock path bench or the phase search, while the IQ divider and reset retimer benches put 20 fF on it.
     - minor
     - 20 fF on ``ckd`` in all three, for about 120 um from the line's output stage to the reset retimer and the IQ divider.
     - ``make drift`` at tt, ss and ff (D at 27 C moved by 33 to 55 ps against the runs without it), and the lane in CI.
   * - P6
     - With that load, the lane's phase run at ss found no slicer clock edge at code 127: each code held for 5 ns, and D of 4.45 ns left a 0.25 ns window for edges launched after the change and arrived before the next one.
     - serious
     - Each code holds for 6 ns.
     - The phase search at ss alone (D from 2770 to 4472 ps), and the lane in CI.

Logic, library and model
------------------------

The logic, the calibration library and the model were built side by side against one register map and one model interface. These faults were found where the parts met, in the logic bench and the model bench.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Re-trims with a majority of 5 decisions a step walk a lane's codes by 2 to 6 steps over 20 re-trims with no drift, under 9 mV of near-end crosstalk from each live neighbour (L6 on the model).
     - serious
     - 7 decisions a step and a filtered estimate with 3/4 of a code of hysteresis.
     - Logic bench case ``retrim_20_without_drift``: the codes move by one step.
   * - G2
     - A re-trim that cleared ``deliver`` lost the last two fabric words in flight.
     - serious
     - A re-trim leaves ``deliver`` and ``rotation`` alone.
     - Logic bench case ``retrim_idle_withdrawn``: no word lost or repeated.
   * - G3
     - With ``deliver`` left on, the words received during a re-trim, phase training or framing window reach the fabric with ``rx_valid`` high.
     - serious
     - None yet. The receive side has no in-band mark of those windows, and a gate from the transmit mode would need the link's latency.
     - ``rx_valid_windows`` in ``signoff/pending``. The logic bench tolerates such words only on the lane under re-trim.
   * - G4
     - ``tx_gearbox`` hands words from ``pclk`` to ``tx_ck250`` through a flip-flop on the falling edge of ``tx_ck250``, a half-cycle path of 2 ns, and the two clocks must be timed as related clocks.
     - minor
     - The flow's constraints declare ``pclk`` and ``tx_ck250`` related and time the half-cycle path.
     - Pending with the flow (``flow`` in ``signoff/pending``).

Corners on trained codes
------------------------

The calibration comparator, the trim and offset benches, the lane on the codes trained on the model and the crossed corners were built side by side. These faults were found on the way, in their benches, in the CI run and in the crossed-corner runs (``make crossed``).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The comparator's turn-on charge, fed straight through an RC filter, lifted the ladder tap by 11 to 14 mV at each edge.
     - serious
     - A track and hold ahead of the pair: the switches open before the tail turns on, so the charge lands on two matched hold capacitors, and the pad path copies the ladder's source resistance.
     - ``cal_comparator`` bench at tt, ss and ff: tap error at the sampling instants 0.08 to 0.19 mV, no wrong decision at 1 mV. ``tx_ladder`` bench: tap errors under 0.2 mV.
   * - T2
     - At ngspice's default tolerances a held difference of a few mV drifted during the comparator's evaluation, and a source altered between stops stepped without a breakpoint, so the trim bench decided up to 8 mV wrong.
     - serious
     - ``reltol=1e-4`` (the same decisions as ``1e-5``) and a breakpoint 2 ps after every change in the trim bench; the comparator's own bench runs at the same tolerance.
     - ``trim`` bench figures of the CI run, and the ``cal_comparator`` bench at ``reltol=1e-4`` (the same figures as before at tt and ss).
   * - T3
     - The slicer's offset sigma is 7.06 mV at the VDDQ/6 common mode, over the 6 mV limit.
     - serious
     - None kept. A half tail with a wider pair and latch gave 4.68 mV but made the lane err at ss, because the pair integrates for longer after the clock edge.
     - ``offset`` bench in the CI run, three attempts in ``doc/attempts`` (``strongarm_offset_sigma_mv`` in ``signoff/pending``).
   * - T4
     - At ss, -40 C and 1.71 V the demux divider's write gate lost to its feedback, so ``ck250`` stopped.
     - fatal
     - The master's loop closes through a second gate that is shut while the first writes.
     - ``demux`` bench at tt, ss, ff and the two slow crossings, ``demux_reset`` at ss (``doc/crossed_corners.rst``).
   * - T5
     - At the slow crossings the slicer decides 5 mV at the high threshold in 834 ps (ss, -40 C) and 622 ps (ss, low resistors and capacitors), and the demux bench reads 11 of 144 bits wrong, because the decision comes after the bench's pad has started towards the next symbol.
     - serious
     - None yet. The slicer needs more pair current at the top of its input range without a longer integration.
     - ``crossed_corners`` in ``signoff/pending``.
   * - T6
     - The model's eyes exceed the transistor lane's by up to 16.5% at ff (limit 20%), because its pulse run holds the slicers in reset and leaves their kick out.
     - minor
     - The kick was not the cause (see the review of the lane on trained codes): the lane bench's aggressors start each symbol about two UI ahead of the victim, so their crosstalk lands near the ff eye centre. The model takes the lane bench's own aggressor response and rebuilds the lane's segments exactly, and adds the measured kick.
     - ``model_agreement_pct`` in the CI run of 5b8c143: 2.25, 4.28 and 1.76% at tt, ss and ff.
   * - T7
     - The word rotation trained on the model is not the transistor lane's, because the model's receive pipeline in the cocotb bench is not timed to the transistors'.
     - minor
     - None yet. The lane prints the trained rotation beside the position it finds by correlation.
     - ``trained_alignment`` in ``signoff/pending``.
   * - T8
     - The CI run takes 54.6 minutes on eight cores of this machine (37.5 minutes for 9dd5843 on a faster one), against 30 aimed at. The 23 trim runs and the lane's two runs a corner take two thirds of the CPU time. In the CI run of 8e35ba4 every lane and model row went unmeasured, because the block runs' budget was counted in CPU seconds and the shared cores stretched them past it.
     - serious
     - The lane's runs split the symbols evenly, the cocotb cases after the power-up run four side by side, and the block budget counts circuit equations times Newton iterations. Looser trim tolerances moved the trim codes at ss and ff, and a looser lane tolerance moved the ff eyes by 2.6 mV, so neither was kept.
     - CI run of 6e54985: 54.6 minutes and three attempts in ``doc/attempts``. Closed by C1: the CI run of 5b8c143 took 7.6 minutes and 35.6 CPU minutes.

Review of the lane on trained codes
-----------------------------------

The landing with the logic, the library, the model and the lane on trained codes was read block by block, with short runs on copies of its decks and a CI run pinned to two cores. Its findings C1 to C12 and the review of the revised plan (U1 to U5) are below. Figures name their run: "the CI run" is ``signoff run signoff/lane.toml`` on a clean clone of 5b8c143 with an empty HOME, and the other runs were made with ``signoff sim`` at one corner.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - CI could not land on a two-core machine: 211 CPU minutes pinned to two cores of this machine, 345 on a slower one. The 23 trim runs simulated 9.7 us each at ``reltol=1e-4``, 80% of it on the comparator clock's own edges, and each of their 84 decisions repeated one of 28. The ff lane bench used 60.2 of its 60 minutes.
     - fatal
     - The trim bench simulates each distinct decision once, in a short window from the operating point at the present codes, all windows in one ngspice session, with one continuous session at tt nominal as its history check. The lane makes one run a corner with its tail cut to the measured latency. Block runs carry only what their figures need. Every command bench prints its CPU time, and ``.ci/run`` prints them at its end.
     - CI run: 35.6 CPU minutes and 7.6 minutes of wall time on eight cores (trim 6.3, lane 19.3, model 5.7, logic 0.5, the rest 3.7). Trim runs 13 to 18 CPU s (47 s at tt with the history check), ``trim_history_codes_moved`` 0 at tt. Lane runs 246 to 373 CPU s. At ff on the previous CI's codes, doubling the lead moved no eye by more than 0.2 mV and two runs against one by 0.7 mV (``signoff sim`` runs, recorded once in the README).
   * - C2
     - The library reports trimmed lanes whose comparator is broken (swap-blind, noisy, muted).
     - serious
     - A lane is trimmed only when its two polarities flip in opposite senses, each flip is confirmed 3 codes above and 4 below it by unanimous votes (``cal_unanimous``), and the flips lie within the separation limit (with U1). A decision missing in a re-trim, or a walk at its limit, fails the lane as ``no_decision`` with its old codes. Results 7 (comparator faulty) and 4 in ``tx_result``.
     - Logic bench: ``broken_comparators_flagged`` (a swap input that does nothing with 10 mV of offset and 20 mV rms of noise end 7, stuck low and stuck high end 3, the other 13 lanes trim), ``comparator_muted_in_retrim`` (lane 5 ends 4 with its codes kept), ``comparator_never_answers``; rows ``healthy_lanes_failed`` and ``broken_comparators_passed`` over 1,000 power-ups.
   * - C3
     - Non-fabric words reach the fabric marked valid.
     - serious
     - A seventeenth lane, built and trained like a data lane, carries for every word the transmitter's marks of the words that it took, checked by a constant that no held level, framing rotation or PRBS7 window meets. ``rx_valid`` is the mark of the word's own valid-lane word AND the receiver's state (aligned, no window held on the far transmitter). ``tx_ready`` needs the valid lane in fabric mode.
     - Logic bench: ``retrim_both_dies_with_traffic`` (a level re-trim on one die and a phase re-trim on the other at once, both ways round: 0 non-fabric words delivered and 0 fabric words lost of 34,034 and 33,736 delivered), ``retrim_idle_withdrawn``, ``power_up_two_dies`` (no word lost or repeated from the start). The planted ``valid_lane_late`` fault (marks one word late) fails ``power_up_two_dies``.
   * - C4
     - Phase training works only in loopback.
     - fatal for a link
     - A sideband between the dies' logic with framed messages (link state, requests and acknowledgements). The library asks the far transmitter for PRBS7, framing or a held level; a responder in the far logic switches it and acknowledges. The phase code moves only inside a window that the far die granted, or before this die announces its link trained.
     - Logic and model benches run two dies, A to B and B to A, each through the model: ``power_up_two_dies`` (3,641 word clocks at the design values with the resets 64 word clocks apart, then 128 words a lane both ways), ``phase_held_by_far_traffic``, the corner suite's power-up, re-trims and phase drift at each corner (``cal_word_clocks``, ``rlm_drift_model``, ``phase_drift_offset``).
   * - C5
     - The timing budget left out the clock path's supply sensitivity, measured at 2.2 to 2.4 times the model's formula.
     - serious
     - The ``clock`` block run measures dD/dVDD at VDD plus and minus 5% at codes 0 and 127 at every corner, and the timing budget takes it times 18 mV of core supply noise (1% of VDD) as a bounded term. Bounded terms are subtracted as peaks, and only the Gaussian terms (1 mV, 2.86 ps) enter the BER estimate.
     - Model bench in the CI run: dD/dVDD -2.09 / -3.13 ps a mV at codes 0 / 127 at tt, -2.75 / -4.17 at ss, -1.48 / -2.19 at ff; the supply term on timing 48.0, 66.0 and 35.1 ps at the centred codes.
   * - C6
     - The slicer keeps listening long after its clock edge, 75 to 225 ps, up to 100 ps apart between thresholds, and neither the eye metric nor the model counted it.
     - serious
     - Model part: the ``slicers`` block run measures each slicer's aperture, and the model samples each threshold there, with D ending at the slicers' clock pins so the aperture counts once. The lane's and the model's sampling offsets are printed on the same definition (clock edge against the eye centre), and the model's also with the aperture. The slicer itself is unchanged, so its part stays open.
     - Model bench in the CI run: apertures 99 / 112 / 140 ps at tt, 123 / 133 / 160 at ss, 77 / 88 / 114 at ff (low / middle / high). Lane and model offsets in the CI run: -151.8 / -138.6, -142.5 / -142.6 and -112.7 / -99.2 ps. A slicer that stops listening within 150 ps at every crossing is not built.
   * - C7
     - The slicers' kick is a level-dependent offset that nothing trims.
     - serious
     - None yet. The model now carries the measured kick (``kick`` block run), which with aperture-centred training lands on the eye centre.
     - ``slicer_kickback`` in ``signoff/pending``; the kick run's means over 120 ps at tt are 8.5, 4.7, 1.6 and -0.8 mV at levels 0 to 3.
   * - C8
     - A phase step across the 63 to 64 carry displaces delayed-clock edges by -237 to -286 ps for 3 to 4 ns.
     - serious
     - None yet. The delay line's code retimed at the line with matched drivers.
     - Not built yet; the idle rule still hides it.
   * - C9
     - The driver's fingers carried ``m`` and no ``mult``, so a 16-finger leg drew one finger's mismatch on every finger.
     - serious
     - ``mult`` equal to ``m`` on every transistor instance with ``m`` (driver and delay line), as on the resistors.
     - ``rlm_after_trim_mismatch`` in the CI run: 0.9608 to 0.9973 over 8 samples (before trim 0.9499 to 0.9567), against 0.9656 to 0.9913 with one finger's mismatch.
   * - C10
     - The model's clock run measured a ripple of 0.000 uV, at 54 CPU s a corner.
     - minor
     - The ``forward`` run is cut to the clock replicas, channel, clock pads, receiver and spine, and measures only the clock's crossing. The model carries no clock crosstalk, because the channel's shields couple the clock pair only to itself.
     - Model bench in the CI run: forward run 17.0 million equation iterations at tt, against 36.1 before. The block figures at tt before and after the cuts (``signoff sim`` runs of the model bench): levels within 0.01 mV, D within 0.8 ps at every code (all of it from the spine), the clock's pad crossing 273.9 to 287.4 ps (all from the spine), trip points -9.5 / -6.5 / -2.5 to -9.97 / -5.96 / -2.38 mV (the staircase had 1 mV steps), the step response within 0.74% of its swing and the far-end crosstalk peak within 0.3 mV with the calibration load (within 0.01% and 0.01 mV without it). The drift at code 0 moved from 92.3 to 87.5 ps, because the old median took one edge sense at 125 C; the old run's waveform read by the new rule gives the same figure. The levels stay a transient, because DC sweeps fell back to gmin stepping at every point, and the block runs' work rose from 254.6 to 290.4 million at tt with the supply windows, the kick run and the spine (70 to 76 CPU s a corner).
   * - C11
     - The lane deck left out the calibration comparator's track and hold on the transmit pad and the other fifteen clock receivers on the receive clock pads.
     - minor
     - Both loads are in the lane deck (``tx_lane.sp``, ``clock_spine.sp``), in the pulse run (the comparator) and in every clock path run (the spine).
     - Lane bench in the CI run. At the previous CI's codes the loads moved the eyes by up to 4.2 mV, because the spine's 250 fF on each clock pad delays sampling by 15 to 21 ps and moves the kick within the symbol.
   * - C12
     - The finger resistors will not pass LVS as drawn.
     - minor
     - The fixed-width poly resistor in the schematic before drawing, one instance a finger, because the kit's wrapper passes ``mult`` but not ``m`` to its model; l = 0.52 um, because Magic refuses the generator's 0.5 um body. The levels moved by less than 0.1 mV and the output resistance by 0.05 ohm at tt (driver bench).
     - LVS of the drawn driver in ``signoff run signoff/driver.toml``: 300 devices and 39 ports match.
   * - U1
     - Confirming a flip at the flip itself fails about half of healthy lanes at 1 mV of comparator noise.
     - fatal
     - Confirmation at the flip plus 3 and minus 4 codes by 3 unanimous votes. The separation limit is the separation of a comparator with 6 sigma of offset at the smallest step (7 mV sigma, 1.55 mV a code), 55 codes, so it fails no lane whose flips both lie in range. The calibration comparator's offset is measured on its own bench: 5.99 mV at the VDDQ/3 tap and 3.21 mV at 2 VDDQ/3 over 30 samples at tt, rows ``cal_offset_sigma_low_mv`` and ``cal_offset_sigma_high_mv`` at most 7 mV.
     - ``power_ups_1000_at_register_level`` in the logic bench (library against the model at register level, 1 mV of noise, the model's 6 mV offset spread, two broken comparators planted in each power-up): 0 of 15,000 healthy lanes failed, 0 of 2,000 broken comparators passed. With the old confirmation at the flip and the code below, 1,690 of 1,700 healthy lanes failed.
   * - U2
     - Two dies deadlock at power-up, each library waiting on the other.
     - fatal
     - As planned. A far request does not enter the responder's local window (the level search and re-trim) and is served when it ends; one that meets it in the same clock goes first on die 1.
     - ``power_up_two_dies`` (both libraries start at their own release and ask at once), ``both_dies_ask_at_once`` (two rounds of phase re-trims started in the same clock), ``retrim_both_dies_with_traffic``.
   * - U3
     - A die reset alone loses the partner's words.
     - serious
     - As planned, with the far sideband clock watched as well (a die in reset stops it), so the partner holds its words after 16 word clocks instead of 640. A receiver whose clock stops or whose far die restarts announces trained and not aligned until ``d2d_service`` has realigned it (after a divider reset for the stopped clock).
     - ``one_die_reset_in_traffic``: die A reset for 200 word clocks in mid-traffic powers up again in 3,636 word clocks, die B realigns once; no word delivered out of order or unsent, die A's 32 words in its own pipeline lost in its reset, and 400 of die B's (25 a lane) lost before its ``tx_ready`` fell, flagged in ``far_restart``. ``receive_clock_stops_in_traffic``: die B's receive clock stopped for 200 word clocks, ``rx_lost`` raised, die A's ``tx_ready`` low 133 word clocks after the stop, die B realigned once after a divider reset, 136 words a lane lost and flagged, none delivered wrong. ``stopped_receive_clock`` at power-up.
   * - U4
     - A lost or cut sideband message stalls or garbles the link.
     - serious
     - As planned: start marker, 4-bit groups behind a marker bit, CRC-8, 6 zeros that clear a cut frame, retries every 256 word clocks until acknowledged, then renewals, a 1,024-clock lease.
     - ``sideband_messages_dropped`` (a request, an acknowledgement and a heartbeat each dropped once, and the phase re-trims end resumed), ``sideband_message_cut_and_flipped`` (a request with a flipped bit and three cut ones dropped by the far receiver, every later message decoded).
   * - U5
     - The CPU cuts first listed did not reach the budget.
     - serious
     - Windows in one session for the trim bench, one lane run a corner, block runs cut, and a CPU table printed by CI.
     - CI run of 5b8c143: 35.6 CPU minutes; CI run of de08a0b, with the drawn driver extracted into the lane and trim benches: 42.5 CPU minutes, against 150 planned with the layout and the flow.

Model agreement
   The model's eyes stood 15 to 16% above the lane's at ff. At the codes of that time the slicer clock edge sat within about 20 ps of the eye centre at every corner, where the kick was within 2 mV, so the kick did not explain it. The lane bench's aggressors are bench sources that start each symbol about two UI ahead of the victim, and their far-end crosstalk lands about 90 ps before the eye centre at ff, where the model's transistor neighbours, launched with the victim, put theirs on the victim's own transitions. The model now takes that bench's aggressor response from a short run of its sources and loads (``aggressor`` run, 4 to 6 CPU s). In the CI run the model is within 2.25, 4.28 and 1.76% of the transistor lane at tt, ss and ff.


The drawn driver
----------------

The driver was drawn (``layout/driver.tcl``) and brought back into every bench that includes it. Its landing was read against the schematic, the sign-off tool's reports and the lane's block runs; these faults were found on the way. DRC, LVS and the driver's own row are from ``signoff run signoff/driver.toml``; the other figures from ``signoff sim`` of the bench named at one corner, schematic against extracted, before the CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by
   * - D1
     - Magic extracts a leg drawn as n fingers on one diffusion as n transistors, so the extracted driver has 258 where the schematic has 36 instances, and the model's block runs at ss took 357 million equation iterations against the 330 million allowed a corner.
     - serious
     - ``layout/merge.py`` joins each leg's fingers into one instance with ``m`` and ``mult`` equal to their count and their mean junctions (36 instances), in an order fixed by the nets, because Magic's order changes from run to run and moved ff's count between 328.9 and 330.0 million; the lane's benches simulate that netlist, which ``signoff/lane.toml`` holds to the schematic. ff now takes 321.6 million.
     - The block-work check of the lane bench at each corner in CI; ``tests/test_merge.py``.
   * - D2
     - The drawn wiring puts 186 fF on ``seg`` against the schematic's 20 fF estimate (568 fF in all), which slows the pad's 10 to 90% rising edge from 165.7 to 172.8 ps at tt and from 207.8 to 219.0 ps at ss (driver bench).
     - minor
     - None needed: at ss the eyes fall from 170.7 / 172.4 / 168.6 to 168.0 / 168.2 / 165.0 mV and the width from 0.692 to 0.678 UI (lane bench, schematic against extracted), against 90 mV and 0.45 UI, and the energy rises about 4%.
     - The eye, width and energy rows in CI, on the extracted driver.
   * - D3
     - The planted open leg cannot be caught through the joined netlist: the sign-off tool refuses a project netlist that does not match the schematic, so the row gives no value.
     - minor
     - ``signoff/driver.toml`` simulates Magic's own flat extraction (one transistor a finger), where the open leg drops the mid-code ratio to 0.40; both netlists come from the same GDS.
     - The ``driver_open_leg`` fault of ``signoff/driver.toml``.
   * - D4
     - Capacitance alone is extracted, so the DC figures (levels, output resistance, the trims' decisions) are the schematic's to the last digit, and the wires' resistance is not simulated. By sheet resistance, the ``seg`` bus (met3 and met4, 5 um wide, 300 um long) is about 1.4 ohm from end to end, beside 27 to 49 ohm of output resistance.
     - minor
     - Stated with every extracted figure; the extraction stays capacitance only, the sign-off tool's default for a drawn block.
     - Not covered by a run.

The link between two dies
-------------------------

The logic, the library and the benches became a link between two dies, with a sideband, a valid lane and the library's failure checks. These faults were found on the way, in the two-die logic bench on the model at its design values.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The receiver's window was read from the request register's new source with the old acknowledgement, so a PRBS7 request closed the receiver for a clock before the far die had switched, and four fabric words a lane were lost at the start of every far window.
     - serious
     - The window comes from the source latched with the request.
     - ``retrim_both_dies_with_traffic``: 0 fabric words lost.
   * - K2
     - The library's first claim of a local window wrote ``link_control`` with no link state, so a level re-trim announced its die in reset and both dies held their fabric words for good.
     - serious
     - The first change of the state or the claim reads the register.
     - ``retrim_both_dies_with_traffic`` and ``retrim_idle_withdrawn`` (``tx_ready`` back on every lane).
   * - K3
     - The two-die power-up took 4,377 word clocks against 4,000.
     - serious
     - Snapshots every 16 word clocks, a 12-clock error window, the code walked to the sweep's start while the far die answers, the upper edge bisected first, a shorter sideband gap and a slower heartbeat.
     - ``power_up_two_dies``: 3,641 word clocks; ``cal_word_clocks`` at every corner in the model bench.
   * - K4
     - A partner in reset was seen silent only after 640 word clocks of missed heartbeats, and every word sent to it meanwhile was lost.
     - serious
     - The sideband receiver watches the far sideband clock, which stops in reset: silent after 16 word clocks.
     - ``one_die_reset_in_traffic``: 25 words a lane lost towards the reset die, all flagged.
   * - K5
     - The valid lane's first check word (marks, then marks XOR a constant) was met by a word boundary off by 8 symbols in steady traffic, so a receiver that lost its boundary delivered shifted words marked valid (2,736 in one run).
     - serious
     - The second half carries the marks rotated by one bit before the XOR, which no boundary off by 1 to 15 symbols meets; a receive clock that stops raises ``rx_lost`` within 16 word clocks and closes the receiver until it is realigned.
     - ``receive_clock_stops_in_traffic``: no word delivered wrong.

Documents
---------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Four statements held under narrower conditions than stated: phase code against core supply, power-up bus timing, re-trim without drift, eye heights against transmit phase sources.
     - minor
     - Conditions stated where each figure stands.
     - Not covered by a run.
