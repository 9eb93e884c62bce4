Design failures
===============

Each failure met while the first lane was built, with its cause and the fix that the design now carries. Figures are from schematic runs of the block benches named.

Transmitter
-----------

Retimer divider started half a cycle late
   ``ck250`` rose 240 ps after ``rst`` fell instead of on the next rising ``ph0``. The release at a ``ph180`` edge came while the divider's slave latch was transparent, and the master's reset held the state that gives Q = 1. The master now resets through a NAND to the state that keeps ``ck250`` low (``retimer`` bench).

Retimer launch too late for the mux window
   With symbols launched on ``ph270`` and ``ph90``, the encoder outputs settled only 144 ps before their mux window at tt, which projects to under the 60 ps guard at ss. Symbols 0 and 1 now launch on the falling ``ph0`` edge and symbols 2 and 3 on the rising one, so each change lands between its windows (at least 213 ps clear of the guard at ff, ``retimer`` bench).

Retimer capture hold of 110 ps
   The capture flops were clocked two heavily loaded stages behind the ``ck250`` port. Their clock rail is now driven from ``ck250_b`` beside the port driver (288 ps of hold at tt).

Encoder paths 20 ps apart
   H and L were 20 ps slower from ``b0`` than from ``b1`` because of the input's place in the stack. Mirrored stacks in the NAND and NOR fixed it, and a wider NOR brought the M path within 3.9 ps of H and L at ss.

Driver trim LSB below the model's width
   A 150 ohm unit at L = 0.15 um needs an LSB leg of 0.17 um, below the 0.42 um minimum of ``nfet_01v8_lvt``. Bits 0 and 1 are long-channel 0.42 um legs (bit 1 two copies of bit 0), and bits 2 to 4 were resized for narrow-width loss.

Predriver edges slow and overlapping
   One buffer drove both branches of a segment, so internal edges took 140 to 200 ps and the pull-up and pull-down overlapped by 45 to 60 ps. Separately buffered branches with skewed drivers give 8 to 15 ps of overlap at tt (``predriver`` bench).

Driver resistance and level spread
   Identical L = 0.15 um segments gave 68 to 99 ohm at ss, because the pull-up loses overdrive and gains body effect at level 3 while velocity saturation raises the middle levels' resistance. No sizing of bare segments both flattened the resistance (28 to 40% spread at best) and kept the trims centred, and segments strong enough for 50 ohm left the far-end pad 120 mV below ground at ff. L = 0.2 um fingers behind a shared 26 ohm ``res_high_po`` gave 46.0 to 52.4 ohm at ss, but 16.2% spread at ss at the trimmed codes, because level 3's source followers had 1.48 times the transistor resistance of level 0 and the trims pick a weaker middle pull-up and a stronger middle pull-down there.

Driver spread at ss
   A poly resistor on the pull-down side alone flattened the resistance but moved the middle levels with the corner, because poly does not track the transistors, and at ff the codes ran to the rail (3.5 mV of margin). A resistor at the pull-up drain only dilutes the spread, and a larger shared resistor with wider segments reached 14.4% at ss only with 10% more static current. Each finger now has its own ``res_high_po`` (about 393 ohm), at the pull-up source and at the pull-down drain. At the pull-up source it takes gate drive away only while static current flows (levels 1 and 2), so the pull-ups are relatively stronger at level 3. The shared resistor is 18.3 ohm. The spread is 7.9, 12.6 and 5.4% at mid code and 9.2, 13.3 and 7.1% at the trimmed codes at tt, ss and ff, at most 48.8 ohm at ss, and the static current fell by 30% (``driver`` bench).

Resistor multiplier dropped
   ngspice ignores ``m=`` on the kit's fixed-width resistor wrappers (``sky130_fd_pr__res_high_po_2p85`` and the like), so a resistor written with m = 12 kept the value of one unit. The driver calls the base ``sky130_fd_pr__res_high_po`` with ``w``, ``l`` and ``m``, which divides by m. Units are at least 0.5 um long.

Trim range off centre at ff
   At L = 0.15 um the two middle levels erred in opposite directions over the corners (-23 and +31 mV at ff), so one main leg could not centre both trims. At L = 0.2 um both err the same way, and a main leg of 12 of 28 fingers left at least 22.7 mV past each target at codes 0 and 31 over eleven conditions of corner, temperature and VDDQ. With the finger resistors and 1.06 um pull-down fingers the margin is at least 25.3 mV (``driver`` bench).

Predriver lifting the leg gates
   The NOR that gated each leg with its trim bit injected its stacked PMOS's channel charge and lifted the pull-up gates 180 to 200 mV above VDD. Each leg is now a NAND of the branch and the trim bit followed by an inverter skewed towards the NMOS (73 to 83 mV at most, ``predriver`` bench).

Kit bin picked by total width
   A driver finger written as one device with ``nf=8`` (w = 4.56, L = 0.25 um) was evaluated in the 3 to 5 um bin with a 0.57 um finger and got a negative mobility at every corner. Fingers are separate devices with ``m=``.

Retimer glitch on the first latch design
   The 326-device retimer's first launch latches were written through two minimum pass gates from a minimum inverter, so a rising output took about 300 ps against 100 ps falling and the encoder's AND pulsed for 110 ps. Word-latch output inverters at twice the width and wider PMOS halves in the select and launch gates removed it (``retimer`` bench, tt, ss and ff).

Transmit gates beyond the rails
   The mux4 window stacks left their lower node floating between two off devices, and the phase edges pulled it to -0.23 V. The encoder's NAND and NOR stacks did the same (-0.21 V and 2.02 V), and lightly loaded outputs overshot VDD by 105 to 146 mV with fast input edges. PMOS clamps on the stack nodes held them at VDD, where the clamp's own channel charge lifted them to 1.92 to 2.02 V. Cancelling devices gated by a late complement or by the raw bits switched a gate too late or too early and left -0.19 to -0.39 V. A mux4 canceller on the bottom node failed on the first edge at ff (-0.156 V). What worked: the mux4 stacks now take the late phase on top, d in the middle and the early phase at the bottom, with a 0.84 um NMOS on the opposite phase holding the bottom node near VDD - Vt, and the encoder's H NAND and L NOR are pass gates through the other bit inverted, with no series stack. Overshoot follows the input ramp (a 0.84/1.68 um inverter into 4 fF gave 138, 99 and 72 mV for 30, 60 and 100 ps ramps), so the retimer's launch inverters are 0.42/0.63 um and q rises slowly into the encoder. mux4 and encoder now stay within 92 and 98 mV (``mux4`` and ``encoder`` benches), at the cost of 13 to 46 ps of encoder delay, which the retimer windows absorb. The retimer's latch and keeper nodes still reach 153 to 165 mV.

Encoder bench data inside the mux windows
   The encoder bench changed its data inside the mux windows, which the lane never does, and the select nodes overshot. Its data now changes where the retimer launches it, and its phase drivers are the lane's 4/8 um with 8 fF of wire.

Channel
-------

Ladder not converged
   The step response moved by 25 to 50% of its swing from N to 2N sections because the skin branches' resistance was divided by the section length instead of multiplied. Fixed in the model.

Channel too costly to simulate
   The first model had 12 sections with a skin branch corner at 143 GHz. In the lane bench it was about a third of the CPU time of a run with the whole receiver. The model now has 6 sections, skin branches at 2.4, 8 and 20 GHz, and the same loss at 1 GHz (2.01 dB against 2.00). A step at the receive pad moves by 0.34% of its swing against a 24-section ladder, and the pulse agrees with the inverse FFT of S21 within 0.12% of its peak.

Receiver
--------

Slicer too slow
   The first StrongARM decided a 5 mV input in about 620 ps at tt with an 8/0.5 um input pair, because the PMOS pair had at most 1.3 V of drive and ran little current. The same gate area at L = 0.25 um, a 16 um tail and a 4/2 um latch bring it to 376 ps at tt and 496 ps at ss (``strongarm`` bench).

Ladder taps drifting at start-up
   A 15 kohm ladder left the taps 5 mV high 12 ns after the clocks started, because the slicer pairs draw gate charge and the time constant was 14 ns. The ladder is now 3.1 kohm (2.8 ns) with 3.6 pF of MIM on each tap (``rx_ladder`` bench).

Demux too costly to simulate
   The first demux held 57 static master-slave flip-flops (970 transistors), almost a third of the lane, and the whole-lane run did not finish in 30 minutes. It is now 433 transistors of C2MOS and TSPC flip-flops and dynamic word latches, with the same ports, order and latency. The droop of a word latch over its 3.5 ns hold is 24 mV at ss (``demux`` bench).

Demux word window too narrow
   The first slim demux gated its word latches with ``ck250``, which rose about 300 ps after ``ph270``, so the window was only 145 ps wide and 29 bits were wrong at tt. The window is now timed from the buffered ``ph270`` and ``ph180`` with the divider's master node as the 250 MHz select.

Slicer kickback on the pad
   Symbols 5 mV below the low and middle thresholds are decided high in the ``demux`` bench, which approaches every threshold from both sides at 5 mV on every phase (8, 9 and 8 of 24 cases wrong at tt, ss and ff). The pair's channel forms as the tail rises and draws about 22, 17 and 13 fC an edge at the low, middle and high thresholds, the same on both inputs within 1%. On the pad, which is soft (50 ohm and about 0.45 pF, with three slicers firing at once), this lifts the node by up to 27 to 31 mV about 70 ps after the edge, while the MIM-decoupled ladder tap hardly moves, so common-mode charge becomes a differential error. Cross-coupled capacitors cancel only the small differential part, complementary dummies cancel the charge but not its timing and double the input capacitance (7.8 to 9.1 mV at best), reshaped edges move the errors between thresholds, and a matched RC on the reference input fixes the low thresholds but fails the high one from above (4 of 24 at tt). This is still open (``slicer_kickback`` in ``signoff/pending``), and the lane made no error in 254 bits at any corner.

Slicer drains below ground
   When the resets let go of ``x`` and ``xb`` the pair's channel forms, and the model draws about 40% of that charge from the drains, which took them 0.25 to 0.27 V below ground at every corner. A delayed reset release fixed the drains but lifted the reset gate 110 to 165 mV above VDD. A 4.5 fF MIM capacitor from the rising tail to each drain now supplies the charge, for about 20 ps of decision time (87 to 98 mV at most, ``strongarm`` and ``rx_ladder`` benches).

Slicer SR latch stack node
   Once set, the inner node of an output stack floats between two off devices and the falling ``qb`` drove it 0.2 V below ground. Reordering the stack pushed ``qb`` 195 mV above VDD instead. A 0.42 um NMOS gated by ``y`` (``yb``) now holds it while the upper device is off.

Demux divider over-stressed
   The divider's master node ``dv_m`` floated and the word NAND kicked it to 2.24 V. A keeper with an NMOS half then stopped the master from writing a high at ff and -40 C (54 pattern errors). The master now samples through a transmission gate with a weak feedback and drives ``dv_m`` from an inverter. Moving the retimed reset to the bottom of the slave NAND stopped it being kicked to 2.24 V, a smaller transmission-gate NMOS stopped ``dv_s`` going to -0.11 V, and the word gate became a NAND2 with a transmission gate and PMOS pull-ups, because the three-high NAND left a node at -0.22 V. Every divider, retimer and word-gate node is within 87 mV of the rails (``demux`` and ``demux_reset`` benches). About 200 nodes of the clocked-inverter capture latches still go 225 to 364 mV beyond the rails.

Delay line duty cycle drifting with the code
   The duty cycle reached 67% at code 64 and 39% at code 127, because every loaded pair of nodes started on an even node, so the loaded-unloaded interaction always favoured the same edge. The second half of the line is shifted by one node, so each bit's pairs start on both parities (49 to 52% at every code and corner, ``delay_line`` bench).

Delay line history and a backward step at ss
   The first edge ran 160 ps faster than steady state and the 63 to 64 step went backwards at ss. The plate of a switched-off capacitor floated, started at 0 V and charged over many cycles. A PMOS now holds the off plate at VDD.

Delay line losing pulses at ss
   A line of 16 heavily loaded nodes was non-monotonic at ss (-30 ps at 63 to 64) and lost the clock at code 127, because its edges were too slow. It now has 32 loaded nodes with 4 units each, and every code step is 4.1 to 21.6 ps at ss.

Delay line LSB unequal on rising and falling edges
   With c0 on one odd node, bit 1 weighed only 1.6 LSB. c0 is now two half-units on nodes 17 and 32, with spare halves that keep the load equal.

Clock receiver and divider duty cycle
   The receiver's mirror recovered slowly, giving 46.3% at ss. An equal-width first inverter gives 50.2 to 50.4%. The divider's phases were high only 42% of the time because the latch keeper's rising edge was weak. A stronger keeper and write pair and a skewed buffer give 47 to 48%.

Lane
----

Pad ESD diodes stalling Newton
   The whole lane needed 6.1 to 6.6 Newton iterations a time point, against 3.5 with the pad diodes replaced by their capacitance. On a single pad driven 0.1 V beyond both rails through 50 ohm, the pull-up diode alone took 5.6 iterations a time point with 560 rejected points, both diodes together stopped with "timestep too small" on the VDDQ branch, the pull-down diode alone behaved (2.0), and the kit's ESD diode models took 2.2 with none rejected. The kit's plain ``diode_pd2nw_05v5`` model carries a series resistance of 600e-12 that ngspice divides by the instance area, so a 25 um2 diode has 24 pOhm between its anode and an internal node. With the anode on the pad, the pad and that node are tied by 4e10 S, and we read the stall as the pad current becoming the difference of two nearly equal node voltages times that conductance, which cannot meet the current tolerance once the diode conducts. The pull-down diode has its resistance on the VSS side, which a source holds. The unterminated receiver rings above VDDQ on every rising edge, so the pull-up diode conducts on every edge. The pads now use the kit's ESD diode models (``diode_pd2nw_05v5_esd`` and ``diode_pw2nd_05v5_esd``), which set the internal resistance to zero and put a real 1.1 ohm resistor in series. The lane runs at 3.8 to 3.9 Newton iterations a time point at tt and ss, and the bump capacitor is 128 fF so the pad stays at 200 fF at 0.3 V (``pad`` bench, tt).

Lane evaluation never exercised
   The first lane run to finish stopped in its own evaluation: each run's window of the slicer input was cut at the time points inside it, so the joined waveform began 0.5 fs after the first compared symbol and the eye measurement refused it. No lane run had finished before, so this code had never run. Each run's window is now resampled on a 1 ps grid that starts and ends exactly on its symbols.

IQ divider beyond the rails
   The divider's latch tails reached -260 mV, its latch nodes -190 mV and the gated clock +118 mV, and a node of the gating stack floated in reset. Tail charge and data-gate kicks on floating tails, and the gating NOR's PMOS charge, were the causes. Dummy switches on the tails driven by the opposite clock, stronger NMOS keepers, a resized gating stack and a holder for the floating node bring the divider to 84 to 99 mV (``iq_divider`` bench).

Reset retimer overshoot
   Early versions of ``reset_retimer`` went 110 to 280 mV beyond the rails through floating stack nodes in clocked-inverter keepers, skew between ck and its complement, and clears kicking the held inputs. Transmission-gate keepers, a matched local clock and clears applied on the latch nodes bring it to 82 to 91 mV.

Delay line plates at a code change
   While a code bit switches, a plate is held only by a half-on switch pair, and the line's edges drive it to the junction clamp (-0.54 V) and push line nodes to 2.13 V (tt) and 2.23 V (ff). Two repairs were tried and withdrawn: capacitors behind pass gates made the c0 LSB weigh 1.5 LSB (a 29.3 ps step at ss, over 25 ps), and capacitors grounded when clear made the 63 to 64 step go back by 13.8 ps at ss. Three more were tried and withdrawn. With the switch on the line side of a transmission gate every plate stayed inside the rails at a fixed code, but the bit weights went uneven (steps of 0.1 to 32.8 ps at tt) and a code change still kicked the small plates to about 155 mV. A 0.84 um park PMOS brought the clock receiver's bench within 100 mV but made the 63 to 64 step go back by 8.2 ps at tt. Between code changes, a set plate's 0.42 um switch lets the channel charge of its 20 fF capacitor drive the plate 0.4 to 0.55 V below ground on every edge. The line is as it landed, and the over-stress stands in ``signoff/pending``.

Clock receiver edge lifting the line
   The receiver's 25 ps output edges lifted the delay line's first node about 105 mV above VDD at tt. Its output stage is now 0.64/1.26 um, which keeps the receiver's delay within 1.3 ps and its duty within 0.4 points (``clock_receiver`` bench).

Slicer offset at the low threshold
   The offset bench gave a sigma of 7.06 mV over 30 mismatch samples at the VDDQ/6 common mode (5.28 and 3.24 mV at VDDQ/2 and 5 VDDQ/6), against 4.8 mV designed and 6 mV allowed. With a 10 mV source in series with one gate, the trip point moved by 9.9 mV for the pair, 5.4 mV for a latch PMOS and 0.85 mV for a latch NMOS at that common mode, because the pair runs at its largest overdrive there and has the least gain over the latch. A half tail (8 um), a 19 um pair and an 8 um latch PMOS brought the sigma to 4.68 mV, but the lane then made 4 bit errors in 254 at ss with every eye open, because the pair integrates for longer and the input keeps steering the decision after it has begun to move. The slicer stays as it was, and the row stands open (``doc/attempts``, ``signoff/pending``). On the way, a narrow tail let the clock inverter's Miller charge lift ``clkb`` 104 mV above VDD, 0.3 um resets left the slicer with memory at ss, and a latch PMOS of 12 um or more took ``y`` 100 to 119 mV below ground.

Demux divider stopped at the slow cold crossing
   At ss, -40 C and 1.71 V the minimum write gate lifted the divider's master node ``dv_x`` only to 0.65 V against its 0.42/1 um feedback inverter, so ``ck250`` rose once and stayed high and no word was delivered (``make crossed``). A separate feedback inverter behind a cut gate was tried first and pulled its own output 0.53 V below ground (101 mV above VDD at minimum length). The master's loop now closes from ``dv_mb`` through a second minimum transmission gate that is shut while ph90 is high, so the write meets no feedback: ``dv_x`` reaches 1.708 V at that crossing, and the tt, ss and ff figures moved by under 1 ps (``demux`` and ``demux_reset`` benches).

Calibration comparator and tap ladder
-------------------------------------

Comparator kick on the ladder
   With the input pair fed straight through a 1 pF RC filter, its turn-on charge lifted the filter nodes by 25 mV and the bare tap by 11 to 14 mV at each clock edge (118 mV at worst). The pair now samples the pad and the tap onto two matched 0.35 pF hold capacitors, and the track switches open before the tail turns on, so the charge lands on both capacitors alike and the reset takes it back before they close (``cal_comparator`` bench).

Pair drains below ground at turn-on
   The forming channel drew charge from x and xb after the resets let go, which took them 0.3 to 0.44 V below ground, and a slow tail edge made it worse (-0.34 V) because the release fell mid-ramp. The tail now turns on fast, the resets let go four stages later, and the x and y resets are 1 um wide.

Stack nodes beyond the rails
   The inner PMOS node of a NOR in the track gates reached 2.05 to 2.28 V, and the SR latch's ``nq`` reached -0.16 V. The track gate became a NAND of ``clkb`` and ``rst`` with the early input at the bottom, each stack has its static input at the top, and the latch stacks carry holders.

Delay chain overshoot
   Small stages in the comparator's delay chains overshot the rails by 100 to 122 mV at ss, and L = 0.5 um made it worse (2.05 V and -0.25 V) because the gate-drain capacitance of the on device grew with L. Each chain node now carries a 1 x 1 um NMOS gate load.

Tap capacitors slowed the settling
   0.5 pF on each tap (and a copy in the pad path) raised the residue at the pair's gates from 0.02 to 0.22 mV (1.07 mV with two copies), because a select change recharged them through 2.8 kohm. The taps carry no capacitor, since the hold capacitors keep the kick off the ladder.

Trim session tolerances
   Looser tolerances were tried in the trim session to shorten CI, at tt, ss and ff against the session as committed. ``reltol=3e-4`` took a quarter of the Newton iterations away and ``trtol=20`` a fifth, and both kept every code at tt, but at ss trim_down came out 15 and 18 against 17, and at ff 15 and 17 against 16. The comparator decides on a held difference of under 1 mV at the flip codes, so truncation and convergence errors of that size reach the codes. The session keeps ``reltol=1e-4`` and the default ``trtol``.

Logic, calibration library and model
------------------------------------

Re-trim codes walking under crosstalk
   With PRBS on both neighbours, the model puts about 9 mV of near-end crosstalk from each on the comparator input, so single decisions spread over several codes. A majority of 5 decisions a step let lane 5's codes walk 2 to 6 steps over 20 re-trims with no drift. A re-trim now takes 7 decisions a step and moves the code through a filtered estimate (a quarter of the way to each new midpoint, 3/4 of a code of hysteresis), and the codes move by one step over the 20 re-trims (logic bench case ``retrim_20_without_drift``). The cost is some lag in tracking real drift, which shows in ``rlm_drift_min``.

Words lost when a re-trim stopped delivery
   The library first cleared ``deliver`` for the length of a re-trim, and the last two fabric words still in flight were lost (logic bench case ``retrim_idle_withdrawn``). A re-trim now leaves ``deliver`` and ``rotation`` alone. The words received during the window then reach the fabric marked valid, which stands open as ``rx_valid_windows`` in ``signoff/pending``.

Driver levels by operating point
   The model bench's level run first used DC operating points, and every point went into gmin stepping, for minutes each at -40 C. The levels come from a slow transient ramp instead.

Forward clock run stalled at ff
   With the lane's solver options (KLU, device bypass, trapezoidal) the forwarded-clock run stopped at ff after 72 ps. It runs with KLU alone and a 5 ps largest step.

Slicer trip points outside the staircase
   The slicer trip-point run first searched 12 mV each side of the taps. At ss the kick pulled a trip point below that, so the staircase runs from -24 to +12 mV (the low slicer trips at -11.5 mV at ff).

Block-run budget in CPU seconds
   The model and lane benches stopped when their six block runs took more than 480 CPU s at a corner. In the CI run of 8e35ba4 the same runs took 519 to 637 CPU s, because 18 ngspice runs and the trim sessions shared eight cores, so every lane and model row went unmeasured. The budget is now counted in circuit equations times Newton iterations, which no machine's load moves (330 million a corner, against 302 million at ff).

Error estimate printed as zero
   The model's error estimate underflowed to exactly 0 below 1e-308, which read as a measured zero. The bench prints its base-10 logarithm.

Bench and tool
--------------

- Block benches with 50 ps ideal ramps into unloaded stand-ins overshot the rails by 120 to 146 mV on their own. The benches ramp in 100 ps, with the same 50% crossings, and load their stand-ins.
- The clock path bench read code 64 only 0.5 ns after the change, and one edge was 95 ps off, because bit c6 switches 64 capacitors. Each code is now read 2 ns after its change. Its divider edges are paired through the divider's own gated clocks, because pairing by the nearest earlier edge fails when the line's duty cycle is distorted.
- Device bypass moved the clock path delay by 4 ps in the ``clock_path`` bench, so that bench runs KLU alone; the lane keeps bypass, which ``make lane-options`` checks on the lane's own figures.

- The receive benches drove the pad node through 50 ohm into 50 fF, without the pad cell that sits on the node in the lane, and the harsher edges put the slicers' ``xb`` 105 to 112 mV above VDD. The ``rx_ladder`` and ``demux`` benches now carry the pad cell and the lane's 15 fF of wire.
- The demux bench started its phases all low, which put latch nodes 0.3 V past the rails, and its reset driver overshot to 1.93 V with no load. The phases start in the IQ divider's reset state and the reset driver carries the lane's load.
- The demux reset sweep at ff ran past the sign-off tool's default 30 minutes at 159 of 200 releases. It runs with device bypass (the slack moved by under 0.4 ps over the 200 ss releases) and shorter runs, with a 45-minute budget.
- The delayed clock ``ckd`` had no wire estimate in the lane, the clock path bench or the lane's phase search, while the IQ divider and reset retimer benches put 20 fF on it, so the lane ran the divider with faster clock edges than its own bench (behind them the divider's ``ckc`` node went 123 to 133 mV beyond the rails). All three now carry the same 20 fF.
- With 20 fF on ``ckd`` the lane's phase run at ss found no slicer clock edge at code 127. Each code held for 5 ns, and an edge had to be launched 0.3 ns after the change and arrive before the next one, so with D at 4.45 ns (ss, 125 C) the window was 0.25 ns, narrower than the 0.5 ns between phase edges. It had passed at 4.42 ns by luck. Each code now holds for 6 ns.
- Size comments after an asterisk in mid-line broke parsing. Comments beside devices follow a dollar sign.
- With ``ck250`` stuck, the demux bench's word measures failed, kept stale values and printed ``pattern_errors = 0``. Every measure is now preset and checked, a group of figures is printed only when none of its measures failed, and ``measures_failed`` counts them.
- A failed ``.meas`` keeps its old value, and control-block vectors are lost when a new plot starts. Benches measure in the control block and check each measure that a figure rests on.
- A pulse width written as ``6n-50p`` was misread and the code never changed. The bench caught it because every delay came out equal.
- ngspice expands the lane's 2,600 kit devices in 35 s with ``ngbehavior=hsa`` and in 321 s without it, so the lane keeps hsa.
- A 1 ps print step capped ngspice's internal step and made the retimer bench take 14.6 minutes. A 5 ps step and saving only the vectors needed brought it to 3.6 minutes.
- The ngspice on this machine is built with OpenMP and runs the kit's transistors on two threads unless told otherwise, and the idle thread spins. The decks that the sign-off tool runs (``cal_offset``, ``offset``, ``driver_levels``) carried no thread setting, so eight of them at once took 330 CPU s a run of ``cal_offset`` where one thread takes 40 s, slowed every bench beside them, and doubled the CI run of 6bdb4cc to 150.9 CPU minutes. Both sign-off configurations now give every deck ``set num_threads=1``, as the project's own commands already did; the 30 ``cal_offset`` samples gave the same figures to the last digit.
- The model and lane benches each made the model's block runs and the aggressor run at every corner, the same simulations twice (about 12 of the 150.9 CPU minutes). The first of the two to lock them now makes them and the other reads them; the parameters were the same file to the byte in both.

Trim bench on decision windows
------------------------------

Comparator decisions near the trip point at ``reltol=1e-4``
   The trim bench now simulates each distinct decision once, in a short window from the operating point at the present codes. At ``reltol=1e-4`` windows within about 0.6 mV of the trip point came out wrong either way: +0.57 mV decided low at tt, 125 C and VDDQ 0.63 V, and the continuous session of the old bench decided -0.235 mV high at ss, 125 C and 0.63 V, which ended trim_down one code high (ratio 0.9686 against 0.9890). Windows at ``1e-5`` and ``1e-6`` and a running clock at ``1e-5`` agree, so the windows run at ``1e-5``. The continuous session, kept at tt nominal as the history check, keeps ``1e-4``, and its deck comment says where that tolerance stops being reliable.

Comparator latch starting halfway
   The SR latch's operating point landed with both outputs at 0.82 V, and the first window's decision came 90 ps late. An ``.ic`` sets the latch at decision 0 before every window.

Operating point after a paused window
   An ``op`` after a window that had stopped on ``valid`` failed with "time: no such node", because the window's stop conditions were still set. They are cleared before every operating point.

Model block runs
----------------

Driver levels by DC sweep
   DC sweeps and operating points of the levels run fell back to dynamic gmin stepping at every VDDQ point (about 290 Newton iterations a point against about 120 for a transient slot), with ``itl2``, ``rshunt``, ``gmin``, ``abstol``, ``noopiter``, without KLU and without the pads alike. The levels stay a transient, with slots of 450 ps instead of 600 ps. At ss and 125 C a level still moves 0.1 mV in the last 100 ps of a slot, so 400 ps slots would fail the run's settling check.

Clock path delay in short windows
   With each code held only as long as the corner's D needs, one edge a window put D off by up to 3 ps, because the delay line passes rising and falling edges about 6 ps apart. D is now the mean of the two senses' medians. The divider's first edge out of reset came 4 to 12 ps late, an edge entering 0.27 ns after a code change up to 3 ps slow, and one launched 0.12 ns after a 5% supply step up to 10 ps off, so those edges are left out (0.45 ns after every change). A 10 ps largest step moved D by 4 ps at code 0, so the 5 ps step stays. Starting the supply windows at code 127 held the divider in reset until 5.2 ns at ff and left the first window without an edge pair, so every run starts at code 0.

Slicer trip points from single decisions
   Trip points taken from one decision after the operating point read 1.7, 2.6 and 1.6 mV above the staircase's, because the slicer's own kick pulls its ladder tap (3.6 pF, about 3 ns) down over several edges. Each bisection trial is a clock cycle of one running transient after four warm-up cycles (three and eight warm-up cycles gave the same trip points within 0.15 mV).

Pulse records cut to 2 ns
   With the calibration comparator's track and hold on the transmit pad, the step has a 0.6% tail (about 1.3 ns) and the far-end crosstalk a -0.57 mV tail, so 2 ns records failed. They stay 4 ns long, with a check that fails a step still moving at the record's end.

Kick against the divider's duty
   With bench phases at 50% duty the kick at level 0 averaged 17.2 mV over its first 120 ps, and at the IQ divider's own high time of 944 ps (tt) 8.5 mV. The kick run's phases take the divider's high time, read as half the period plus its falling-minus-rising delay, because no undisturbed pulse could be read directly at ss.

Model against the transistor lane
---------------------------------

Model eyes 16% above the lane's at ff
   The model's eyes stood 15 to 16% above the transistor lane's at ff, which had been put down to the slicers' kick missing from the pulse run. At the codes of the time the slicer clock edge sat within about 20 ps of the eye centre at every corner, where the kick was within 2 mV, so the kick was not the cause. The lane bench's aggressors are bench sources that start each symbol about two UI ahead of the victim's launch, and their far-end crosstalk (about 33 mV a volt of aggressor step, 96 ps after the step) lands about 90 ps before the eye centre at ff. The model's neighbours were transistor transmitters launched with the victim, whose crosstalk falls on the victim's own transitions. The old rebuild also started the aggressor streams at symbol 0, not at the run's lead, which moved the eyes by about 6 mV. The model now takes the lane bench's own aggressor response from a short run of its sources and loads and rebuilds the lane's segments exactly (2.2% at ff on the old codes).

Kick on the eye centre once the aperture is counted
   With each threshold sampled at its slicer's aperture, training places the clock edge 90 to 150 ps ahead of the eye centre, and the kick's bump (its peak 61 to 106 ps after the edge) lands on the centre: 11.8 mV off the lower eye at ff, 6.7 at tt and 7.8 at ss, in the model and in the transistor lane at ff. It stays in the model as a bounded term, and ``slicer_kickback`` stays open.

Aggressor seeds collinear with the victim
   The lane bench's aggressor seeds give shifted copies of the victim's PRBS7 (0x15 four symbols behind, 0x6A 24 ahead), so a symbol-rate regression of the lane's waveform on its neighbours is singular. The crosstalk was fitted in continuous time, with the model's victim waveform subtracted first.

Lane runs
---------

Eyes moved by the run boundaries
   Lengthening the lead of a lane run moved the ff eyes by up to 7 mV (lead 16, 24 and 25 against 8), and restarting the aggressors in each run of a split had moved the ff lower eye by 10 mV, because each run started its aggressor streams at its own first symbol, so a different lead or split met the compared symbols with other neighbours. The aggressors are now placed by compared symbol (``aggressor_levels``), and leads of 8, 16 and 32 agree within 0.2 mV, and a split within 0.7 mV, at ff.

Spine delaying the sampling
   The fifteen clock receivers of the spine put about 250 fF on each clock pad, which delays the slicer clocks by 15 to 21 ps at a given code, and at the previous CI's codes the eyes moved by up to 4.2 mV as the kick moved within the symbol. The spine is in every clock path run as well, so the model's D and the codes it trains include it.

Driver layout
-------------

Each failure met while the driver was drawn (``layout/driver.tcl``) and brought into the benches, with its cause and fix. DRC and LVS figures are from ``signoff run signoff/driver.toml``; the block work from the lane bench at ss (``signoff sim signoff/lane.toml lane --corner ss``).

Fixed-width resistor with m
   The kit's fixed-width ``res_high_po_1p41`` is a wrapper that passes ``mult`` but not ``m`` to the base model, so a leg written as one instance with ``m = 12`` simulated as one finger's resistance: 98 ohm of output resistance at tt instead of 34 (driver bench). Each finger's resistor is now its own instance in the schematic, as it is drawn.

Generator's shortest resistor refused by Magic's own rule
   The kit's generator draws the 1.41 um resistor at l = 0.5 um (the kit's minimum) with a 0.34 um body between its contacts, which Magic's own rule flags (``xhrpoly resistor width < 0.35``), once for each of the 264 resistors. At 0.52 um it is clean; the schematic's fingers went to 0.52 um, which moved the levels by less than 0.1 mV and the output resistance by 0.05 ohm at tt.

Magic contacts drawn as cuts
   The first script drew via1 and via2 at the cut's size (0.15 and 0.2 um); Magic draws a contact with its metal enclosure (at least 0.26 and 0.28 um), so Magic refused them in 890 and 40 places. The via columns are now drawn at the enclosed size.

Resistor implant narrower than its rule
   With the legs 1 um apart and the pull-up and pull-down resistor rows 0.6 um apart, Magic joined their high-resistance implants (RPM) across the gaps, which are narrower than the implant's 0.84 um spacing, and left strips 0.6 um wide that the kit's KLayout deck refused (``rpm.1a``, 1.27 um minimum, 78 places). Legs and rows now stand 2 um apart.

Resistors read back as generic poly
   After Magic loads its full DRC style, its GDS writer left out the RPM layer, so every resistor came back from the GDS as ``res_generic_po`` and LVS failed on all 37 resistor groups. The script now writes the GDS before it runs the DRC.

Extracted driver over the block-run budget
   Magic extracts a leg of n fingers as n transistors, so the extracted driver had 258 transistors with their body networks where the schematic has 36 instances. With it, the model's block runs at ss took 357 million equation iterations against the 330 million allowed a corner. ``layout/merge.py`` joins each leg's fingers into one instance with ``m`` and ``mult`` equal to their count and the fingers' mean junction areas and perimeters (the model takes junction charge and current in proportion to them). A first version kept the end fingers, with their larger outer junctions, apart (64 instances) and left Magic's order of elements as it came: ff then took 328.9 and 330.0 million in two runs of the same layout, because Magic writes its elements, and a capacitor's two nets, in an order that changes from run to run, and the order moves the iteration count. The netlist is now written sorted, and ff takes 321.6 million.

The layout fault hidden by the joined netlist
   With the joined netlist as the driver's own extraction in ``signoff/driver.toml``, the planted open leg could not be caught by its row: the sign-off tool refuses to simulate a netlist of the project's that does not match the schematic. The driver's configuration simulates Magic's flat extraction instead (one transistor a finger), which catches it (mid-code ratio 0.40 against 0.90).

Link between two dies
---------------------

Each failure met while the logic, the library and the benches became a link between two dies, with its cause and fix. Figures come from the logic bench (``python3 -m verification.run --suite logic``) on the model at its design values, and from the calibration comparator's offset bench (``signoff sim signoff/lane.toml cal_offset --corner tt --samples 30``).

Receiver closed for a clock by its own request
   The window that gates ``rx_valid`` was taken from the request register's new source and the old acknowledgement, so for one clock after the library wrote a PRBS7 request the receiver read a window that the far die had not granted. The closing crossed to the receive clock and back open again through the settings handshake, and four fabric words were lost on every lane at the start of each far window (``retrim_both_dies_with_traffic``). The window now comes from the source that the link layer latched with the request.

Local window that announced a reset
   The library's first claim of a local window wrote ``link_control`` from its own copy, which held no link state yet, so a level re-trim announced its die in reset in mid-traffic. The far die saw its partner restart, held its fabric words and waited for a realignment that never came: ``tx_ready`` stayed low on both dies. The first change of the state or the claim now reads the register.

Two-die power-up over its limit
   The first two-die power-up, resets 200 word clocks apart, took 4,377 word clocks against 4,000: the level search with its confirmations takes about 1,726, the PRBS7 request waits for the far die's own search, and each point of the phase sweep took 60 word clocks, set by the 32-clock snapshot rather than by the error window. A snapshot every 16 word clocks and a 12-clock window (the first snapshot after it still holds at least 16 words), the code walking to the sweep's first point while the far die answers, the upper edge bisected first because the sweep ends at the top code, a 6-bit gap and a 200-clock heartbeat bring it to 3,639 with resets 64 word clocks apart. The points now take 44 word clocks.

Partner silence found by heartbeats alone
   A die in reset sends no heartbeat, so its partner saw it silent only after 640 word clocks, and every fabric word it sent meanwhile was lost in the reset die's receiver. The sideband receiver now watches the far sideband clock itself, which stops in reset, and calls the far die silent after 16 word clocks without an edge. In ``one_die_reset_in_traffic`` the partner lost 25 words a lane, all before its ``tx_ready`` fell and all flagged in ``far_restart``.

Receive clock watch that saw a stopped clock
   The first watch of the receive clock synchronised a flop that toggled on every ``rx_ck250`` edge, twice as often as ``pclk`` samples it, so ``pclk`` always read the same value and the clock looked stopped from the start: ``rx_lost`` could never be raised. It now watches the third bit of a count of the receive clock, which changes every 16 ns.

Valid-lane check met by a shifted word
   The check word first carried the marks XOR a constant. A word boundary off by 8 symbols then swaps the two halves, and while the marks stay the same from word to word the swapped word meets the check again, with marks of ``0x93CA``. With the receive clock stopped and started again (and the watch above not yet working), die B delivered 2,736 shifted words marked valid (``receive_clock_stops_in_traffic``). The second half now carries the marks rotated by one bit before the XOR, which no boundary off by 1 to 15 symbols meets for any marks (checked for all shifts of 2,202 streams), and no held level, framing rotation or PRBS7 window either.

Generate blocks in Icarus
   Icarus 13 lost the constant value of a ``genvar`` inside a ``for`` generate block that declared a net named like a port of the instance it held (``mode``, ``hold_level``, ``word_next``), or that nested a generate ``if``, and then refused every part-select of that genvar in the block. The nets were renamed and the conditional assignments moved out of the loops.

Comparator offset bench at the trim bench's tolerance only
   At ``reltol=1e-4`` decisions of the calibration comparator came out wrong up to 1 mV beyond its trip point, so 7 of 30 mismatch samples flipped more than once on a monotone ramp and one trip point moved by 0.9 mV. The bench runs at ``1e-5``, as the trim bench's windows do, where its figures agree with ``1e-6`` within 0.06 mV. A 20 ps step limit stopped every run with "Timestep too small" at the clock edge that starts a ramp, for a cause not found; limits of 0.1 to 4 ns run clean and give the same decisions, so the bench takes 4 ns. ``trtol=20`` was faster but moved a trip point by 0.55 mV and was not kept.

Flips confirmed at the tap
   Confirming each flip at the flip code and the code below gives at most one step of overdrive, and at 1 mV of comparator noise 1,690 of 1,700 healthy lanes failed their unanimous confirmations (library against the model at register level). Confirmation 3 codes above and 4 codes below the flip failed none of 170,000.
