# moulin-four: PAM4 die-to-die data slice in SKY130

moulin-four is the data slice of a die-to-die PHY for an interposer, designed at transistor level in SKY130. Each lane sends single-ended PAM4 at 2 GBd (4 Gb/s) over a 3 mm interposer line to an unterminated receiver, with a forwarded 1 GHz differential clock. The transmitter is an N-over-N driver: three pull-up and three pull-down LVT NMOS segments from one VDDQ of 0.6 V make the levels 0, 1/3, 2/3 and VDDQ, with a poly resistor in every finger (at the pull-up sources and the pull-down drains) and a shared 18 ohm poly resistor to the pad, which hold the output resistance at 33 to 36 ohm in every level at tt and at most 49 ohm at ss. Two independent trims place the middle levels. The driver and its trim legs are drawn in Magic from the kit's device generators (`layout/driver.tcl`), DRC and LVS clean, and every bench that includes the driver simulates its extracted netlist. The receiver samples the pad with twelve StrongARM slicers on four 500 MHz phases and hands 24 bits at 250 MHz to the logic.

The logic (SystemVerilog at 125 MHz) for a module of 16 data lanes and a valid lane, and a C library, trim the levels, train the phase and align the words through registers alone, and the two dies of a link coordinate their training over a sideband. A Python peak-distortion model of the 17 lanes, with its parameters from block runs at each corner, stands in for the transistors in the logic's cocotb bench of two dies.

```
 tx_d16 (250 MHz)                          VDDQ 0.6 V                      3 mm bundle, 2 dB at 1 GHz
   -> retimer 2:1 -> encoder -> 3 x mux4 -> predriver -> driver (3 PU, 3 PD) -> pad == data line ==> pad
        8b 500 MHz    H, M, L    2 GBd         P/N per trim leg                    |  neighbours a, b
   ph 0/90/180/270 (bench)                                                        |  shield
   ph 45/135/225/315 -> 2 x (mux4 1010/0101 -> predriver -> driver) -> pads == clock pair ==> pads
                                                                                                  |
 rx_d24, rx_ck250 <- demux 1:2 <- 12 StrongARMs + SR latches <- slicer input <--------------------+
                                  ^ ladder 1/6, 1/2, 5/6 VDDQ
                                  ^ 4 phases <- IQ divider <- delay line (7 bit) <- clock receiver <- clock pads
                                               ^ divider_reset <- reset_retimer (on the delayed clock)
```

## Logic and training

### Logic

The logic (`rtl/`) serves a module of 16 data lanes, one valid lane (lane 16) and one forwarded clock, and each of the two dies of a link carries one copy. Its ports are those of `d2d_logic`, and its registers are described once, in SystemRDL (`rtl/registers.rdl`, revision 2). PeakRDL generates the C header (`calibration/d2d_regs.h`) and the register table (`doc/registers.md`) from it with `make registers`. The APB block is written by hand from the same description, because Icarus 13 cannot read the block that PeakRDL-regblock generates (it stops at its unpacked structs). The logic bench checks the hand-written block against the SystemRDL, register by register.

| Module | Function |
| --- | --- |
| `apb_regs` | APB3 registers, PSLVERR on an unmapped or unaligned address |
| `tx_gearbox` | Gray map of fabric words, PRBS7, framing word or a held level, 32 bits at 125 MHz to 16 bits at 250 MHz |
| `prbs7_gen` | PRBS7 (x^7 + x^6 + 1), 32 bits a clock, first bit in bit 31 |
| `rx_gearbox` | thermometer decode, word boundary by rotation, framing matcher over the 16 rotations, `rx_word` on `rx_ck125` |
| `prbs7_check` | seeds from the stream and then runs its own sequence, so a flipped bit counts once; loss of signal on an all-zero word |
| `cal_engine` | clocks the calibration comparators of the selected lanes, a time-out on every decision, majority and unanimity of the votes |
| `sideband_tx`, `sideband_rx` | framed sideband messages, out at `pclk`/2 and in on the far die's sideband clock |
| `link_layer` | link state and heartbeat, far requests with their retries, the responder and its leases, the local window |
| `d2d_logic` | the top: transmit sources, `tx_ready` and the valid lane's marks, phase walker, the crossings to and from the receive clock |
| `sync_bits`, `reset_sync` | the two-flop synchroniser of every crossing, and the reset of each clock domain |
| `clock_watch` | a clock seen from `pclk` through a slow flop of its domain: stopped after 16 word clocks without a change (the far sideband clock, the receive clock) |

Ports that the link between two dies added or widened:

| Port | Dir | Width | Notes |
| --- | --- | --- | --- |
| `die_id` | in | 1 | strapped 0 on one die and 1 on the other |
| `tx_d16`, `rx_d24` | out, in | 17x16, 17x24 | lane 16 is the valid lane |
| `trim_up`, `trim_down`, `trim_fixed` | out | 17x5 each | the valid lane has its own trims |
| `cal_clock`, `cal_swap`, `cal_select`, `cal_decision`, `cal_valid` | out, in | 17 each | and its own calibration comparator |
| `sb_out`, `sb_in` | out, in | 2, 2 | bit 0 the sideband clock, bit 1 its data |
| `tx_word`, `tx_idle`, `tx_ready`, `rx_word`, `rx_valid` | | 16x32, 16, 16, 16x32, 16 | fabric ports, data lanes only |

- A die's transmitter takes its source from its own lane settings, except while it serves a window that the far die asked for (a lease). Every lane set to fabric words then sends the far die's source instead.
- `tx_ready` of a data lane is high only while the lane and the valid lane send fabric words, no lease is served, and the far die has reported its receiver aligned within the silence limit. A die whose partner is in reset, training, silent or realigning therefore holds every lane's fabric words at once.
- The phase code walks to its target one LSB at a time, and only while the far transmitter is out of fabric traffic: inside a window that the far die granted, or while this die announces its link in reset or training.
- Error counts, loss of signal and the framing matcher's result reach `pclk` through a snapshot every 16 word clocks. A snapshot that gets no answer within 64 word clocks still ends, with the activity bits low, so a stopped receive clock shows and no poll hangs.
- `make rtl-synth` runs the logic through Yosys with its generic cells, fails on any latch, and prints the cell count (28,352 cells).

#### Valid lane

The valid lane is built like a data lane (own driver trim, calibration comparator, slicers and gearboxes) and is trained, rotated and aligned with the data lanes. In fabric mode its word carries, for each data lane, whether the transmitter took a fabric word in that word clock: 16 marks, then the marks rotated by one bit and XORed with a constant (`0x6C35`). No held level, framing rotation or PRBS7 window meets this check, and neither does a word boundary off by 1 to 15 symbols, whatever the marks.

| Receiver rule | Reason |
| --- | --- |
| The marks come from the valid lane's word as it is assembled, at the same word edge as the data words | each mark reaches its own word |
| A word that fails the check marks nothing | the valid lane then carries a held level, PRBS7 or framing |
| `rx_valid` is the mark AND the lane's deliver bit AND the receiver's own state: announced aligned, no `rx_lost` or `far_restart`, no window held on the far transmitter | the valid lane itself carries PRBS7 and framing while this receiver trains, and a receiver whose clock stopped may have lost its word boundary |
| The receiver closes when the far die acknowledges a window, and opens when the library asks for the resume | fabric words sent before the far die switched are still delivered, and none sent after the resume is missed |

A lane's transmit and receive results are kept apart (`tx_result`, `rx_result`), so a lane whose own drivers failed trim does not hide the far die's receive result on the same lane.

#### Sideband

Each direction carries framed messages on one data line beside its own clock. The clock toggles at `pclk`/2 and the data moves when it falls. The receiver runs on the far die's sideband clock and hands each good message to `pclk` through a toggle and a held register.

| Frame part | Bits | Use |
| --- | --- | --- |
| Groups | 5 x (marker 1, then 4 bits) | the first marker is the start, and a frame holds at most 4 zeros in a row |
| Kind | 2 | heartbeat, request or acknowledgement |
| Sequence number | 4 | of the request, echoed by its acknowledgement |
| Source, held level | 2, 2 | fabric words (resume), PRBS7, framing word or a held level |
| Link state | 2 | in reset, training, trained or aligned, on every message |
| CRC | 8 | x^8 + x^2 + x + 1 over the 12 content bits |
| Gap | 6 zeros | after every frame; 6 zeros in a row clear the receiver's bit count |

| Message | Sent | Answer |
| --- | --- | --- |
| Heartbeat | when the line has been quiet for 200 word clocks, and at once when the announced state changes | none; a die not heard for 640 word clocks, or whose sideband clock stops for 16, is silent |
| Request (send PRBS7, send framing, hold a level, resume) | on a write to `request`, repeated every 256 word clocks until acknowledged, then renewed at that rate while it holds a window | an acknowledgement once the responder has switched its transmitter |
| Acknowledgement | by the responder, for each request it serves and again for each repeat | none |

| Latency | Word clocks |
| --- | --- |
| One message on the line (25 bits at `pclk`/2) | 50, then 12 of gap |
| Receive crossing to `pclk` | 3 to 4 |
| Request to acknowledgement, both lines idle | about 110 |
| Request to acknowledgement, each end finishing a message first | at most about 240 |
| Lease after its last renewal | 1,024 |

- The responder lives in the logic, so neither library waits on the other and both directions train at once. A far request does not enter this die's local window (`link_control.claim`, held by the level search and the level re-trim), and is served as soon as that window ends. A request that meets a local window in the same clock goes first on die 1 and second on die 0.
- A repeated sequence number is acknowledged again without a second switch, and the numbering of a far die seen in reset starts over.
- The receiver drops a frame with a bad CRC or a missing marker (counted in `sideband_count.dropped`), and 6 zeros in a row clear a frame cut short, so a cut message garbles nothing after it.
- A die announces its link trained instead of aligned while `rx_lost` (its receive clock made no edge for 16 word clocks) or `far_restart` (the far die went silent or back to training) is set. The far die then holds its fabric words until the library has realigned (`d2d_service`).

### Calibration library

The library (`calibration/`, built with gcc by `make -C calibration`) works through the registers alone, by one bus interface of three functions, so the cocotb bench drives it through ctypes and cocotb's bridge between threads and coroutines. Every poll has a time-out. `calibration/README.md` lists its functions, options and status codes.

- Levels: `trim_down` places level +1 against the VDDQ/3 tap and `trim_up` places level +2 against the 2 VDDQ/3 tap, on all 17 lanes at once and inside a local window. Each search finds the flip code with the comparator's inputs plain and swapped, tests the rail codes themselves, and takes the midpoint of the two flips. A lane is trimmed only when its two polarities flip in opposite senses, each flip is confirmed by unanimous votes 3 codes above and 4 codes below it, and the two flips lie within the separation limit. Otherwise it fails as out of range, stuck, without a decision or with a faulty comparator.
- Phase: the far die is asked for PRBS7, then the code is swept coarsely on the PRBS checkers, both edges of the widest window that has a failing point on each side are bisected, and the centre is checked. The code is the centre of the window that every receiving lane passes. The trained phase code holds while the core supply stays within the 18 mV (1% of VDD) of its value at training that the timing budget allows.
- Alignment: the far die is asked for the framing word, each lane takes the rotation that the matcher found, and the link is announced aligned before the resume goes out.
- Re-trim: levels of the lanes that ask for an idle window, inside a local window, from their present flips, 7 decisions a step, and the valid lane only while every data lane is idle. Phase inside a PRBS7 window of the far die, with alignment checked after a move. A core supply change larger than those 18 mV, such as 1.8 to 1.71 V with the codes held, makes the lane lose bits, so the phase must be trained again before fabric traffic, because a phase re-trim follows an eye edge by at most `walk_limit` codes.
- Service: `d2d_service` realigns a receiver whose clock stopped (after a divider reset) or whose far die restarted.

### Model

The model (`model/`) is a peak-distortion analysis of 17 lanes (16 data lanes and the valid lane, lane 16, at the edge of the bundle beside lane 15) with the shielded clock pair between lanes 7 and 8. Its parameters come from block runs at the corner (`make model` runs them at tt through the sign-off tool, `make model-corners` at every corner):

| Block run | Gives |
| --- | --- |
| `levels` | pad levels 1 and 2 against both trim codes, VDDQ (0.57 to 0.95 V) and temperature (-40, 27, 125 C), driver and pad, as a slow transient of 450 ps slots with a settling check on every slot |
| `pulse` | rising and falling step responses at the slicer input, far-end and near-end crosstalk, from mux4 to the receive pad with the slicer load and the calibration comparator's track and hold on the transmit pad |
| `forward` | the forwarded clock's crossing at the receive pads, through the clock replicas, the channel, the clock pads, the receiver and the module's clock spine |
| `clock`, `drift` | clock path delay D at five codes at the corner's temperature, at codes 0 and 127 at VDD plus and minus 5% (dD/dVDD), and at codes 0 and 127 at the far end of the temperature range, each code held only as long as the corner's D needs |
| `slicers` | trip points of the three slicers on the ladder taps by bisection, and each slicer's aperture: the time after its clock edge at which a line-like edge through the threshold stops moving the decision |
| `kick` | the receive pad's deviation from each held level over one UI after the slicer clock edges, with the twelve slicers clocked at the IQ divider's duty |
| `aggressor` | the far-end response of the lane bench's own aggressor sources and loads, for the comparison with the transistor lane |

The channel's grounded shields couple the clock pair only to itself, so the model carries no clock crosstalk and the forward run measures only the clock's timing.

The eyes are built from the cursors of the pulse response with the worst-case ISI and crosstalk, and each threshold is sampled at its slicer's aperture after the clock edge. D ends at the slicers' clock pins, so the aperture is counted once. Bounded terms are subtracted as peaks: VDDQ noise and simultaneous switching through the levels (10 mV), core supply noise through dD/dVDD (18 mV, 1% of VDD), crosstalk and the slicers' kick. Only the Gaussian terms enter the BER estimate, which is an estimate: it assumes 1 mV of slicer noise and 2.86 ps of random jitter (the receiver's 20 ps taken as 7 sigma), because the transient runs carry no device noise. In the time domain the model sums the step responses over the symbol history, adds the kick of the level standing at the slicer input, and samples each threshold at the instant that D(code, temperature, VDD) and its aperture give, so a phase move can shift the word boundary as it does on the transistors. The calibration comparator sees the pad's DC level against its tap, with 4.8 mV of offset sigma, 1 mV of noise and 9 mV of near-end crosstalk from each live neighbour.

At its design values (typed from the block figures below, `Parameters.design()`) the model takes the logic bench without a simulation. There the trims reach both taps from 0.57 to 0.63 V of VDDQ and -40 to 125 C with about 15 mV to spare, and a level leaves the trim range only above about 0.92 V of VDDQ at 27 C. The transistor driver behaves alike (level 2 at code 31 falls below its tap from about 0.86 V at tt and 27 C), because the finger resistors keep it nearly linear, so the logic bench finds the lowest VDDQ at which every lane has a level beyond its range and runs its out-of-range cases 30 mV and 2 mV above it (about 0.95 and 0.92 V).

## Results

Every figure below comes from simulation in ngspice, and each table says of what: the driver's extracted layout with the other blocks as schematics (marked "extracted driver"), the schematics alone, or the model with parameters from block runs that include the extracted driver. The extraction is of capacitance only, so DC figures (levels, output resistance, the trims' decisions) are the schematic's and the wiring shows in the edges, eyes and energy. The lane runs on the codes that the logic and the C library found on the model at the same corner. The figures are those of the CI run of `signoff run signoff/driver.toml` and `signoff run signoff/lane.toml` on a clean clone of commit de08a0b with an empty HOME ("the CI run"), unless a row names another run.

### Driver, drawn and extracted

![Driver layout](doc/driver_layout.png)

`layout/driver.tcl` places the kit's generators (`nfet_01v8_lvt` for every leg, `res_high_po_1p41` for every finger's resistor, `res_high_po_5p73` for the series resistor) and wires them by hand-chosen paths; `make layout` writes `build/layout/driver.gds`, and `make layout-png` draws the picture above from it (317 x 23 um; 7,262 um2 by the sign-off tool's area figure). Along the row the legs stand bit by bit, H M L and then L M H, with each leg's resistors straight under it onto the `seg` bus between the pull-up and pull-down rows, and the series resistor and the pad wire at the right end. Each leg is one diffusion of n fingers with its strips carried up to the rail or down to the leg's strap on met2; the straps, rails and `seg` (met3 and met4) are sized for the 8.2 to 11.7 mA that flows between pull-up and pull-down at levels 1 and 2, against the current densities of the kit's technology LEF. One p-tap ring of the kit's tap layers surrounds the block, about 1.6 um from every transistor; the generators' per-device guard rings are off, because each would have cut the strap paths.

`signoff run signoff/driver.toml` (kind analog) passes: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match against `design/driver.sp` in Netgen (300 devices and 39 ports), a capacitance-only extraction (568 fF of wiring, 186 fF of it on `seg`), the driver's own row, and its planted layout fault. The row is the level-mismatch ratio at mid code on the driver alone (`benches/driver_levels.sp`, at least 0.90: untrimmed levels within a fifth of the trims' reach): 0.9547 / 0.9707 / 0.9245 at tt / ss / ff, extracted. The fault (`tests/faults/driver_open_leg.patch`, a trim leg whose strap vias are left out) drops it to 0.40 at every corner.

Magic extracts each finger as its own transistor (258). The lane's benches take the same extraction with each leg's fingers joined into one instance with `m` and `mult` equal to their count and their mean junctions (`layout/merge.py`, made by `make layout`; 36 instances), which `signoff/lane.toml` holds to the schematic; the driver's own configuration simulates the flat one, where the layout fault shows (`doc/failures.rst`, Driver layout).

| Driver figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
| --- | --- | --- | --- | --- | --- | --- |
| Output resistance, levels 0 / 1 / 2 / 3 (ohm) | 33.6 / 35.0 / 35.8 / 36.2 | 33.6 / 35.0 / 35.8 / 36.2 | 43.4 / 45.4 / 46.8 / 48.8 | 43.4 / 45.4 / 46.8 / 48.8 | 27.0 / 28.1 / 28.4 / 28.0 | 27.0 / 28.1 / 28.4 / 28.0 |
| Pad edge 10 to 90%, rise / fall (ps) | 165.7 / 165.4 | 172.8 / 172.1 | 207.8 / 204.4 | 219.0 / 215.0 | 145.1 / 145.6 | 149.2 / 149.8 |
| Far-end edge, rise / fall (ps) | 105.2 / 106.4 | 110.6 / 112.4 | 160.3 / 159.1 | 173.1 / 171.7 | 77.2 / 80.1 | 80.1 / 83.5 |
| Level-mismatch ratio before / after trim, nominal | 0.9547 / 0.9783 | 0.9547 / 0.9783 | 0.9707 / 0.9796 | 0.9707 / 0.9796 | 0.9245 / 0.9971 | 0.9245 / 0.9971 |
| Ratio after trim, worst at -40 and 125 C and VDDQ 0.57 and 0.63 V | 0.9731 | 0.9731 | 0.9796 | 0.9796 | 0.9697 | 0.9697 |
| Eyes at the slicer input, lower / middle / upper (mV) | | | 170.7 / 172.4 / 168.6 | 168.1 / 168.2 / 165.1 | | |
| Eye width, worst (UI), and energy (pJ/bit) | | | 0.692, 4.489 | 0.678, 4.673 | | |

- Output resistance from the driver-alone bench (`driver_levels`), edges from the driver bench (`signoff sim signoff/lane.toml driver --corner C`, with `--schematic` for the schematic), both at commit de08a0b's layout. The trim figures come from the trim bench and the eyes from the lane bench: extracted from the CI run, schematic from `signoff sim ... --schematic` of the same commit's schematic at each corner. The eye rows at ss and the trim rows are judged on the extracted driver.
- The schematic's fingers use the kit's fixed-width resistor, one instance a finger (its wrapper passes `mult` but not `m` to the model), at l = 0.52 um because Magic refuses the generator's 0.5 um body; that moved the levels by less than 0.1 mV and the output resistance by 0.05 ohm at tt against the earlier base resistor. The schematic carries no wire estimate now; the drawn wiring is in the extraction.
- Wire resistance is not extracted. By sheet resistance `seg` (5 um of met3 and met4 over 300 um) is about 1.4 ohm from end to end, beside 27 to 49 ohm of output resistance.

### Lane

The lane bench (`python3 -m model.bench --lane`) makes the model's block runs at the corner (or takes them from the model bench, below), runs the cocotb power-up of two dies on the model, and then runs the whole transistor lane with the two trim codes that die A's library found for its lane 3 and the phase code that die B's library trained on die A's lanes (lane 3 has two data neighbours, as the transistor lane's two aggressors). The lane carries the 127 symbols of PRBS7 through the pads and the channel at each corner of the specification, in one run a corner. The transmit pad carries the calibration comparator and its tap ladder, tracking as in mission mode, and the receive clock pads carry the other fifteen clock receivers of a module on the clock spine (`design/clock_spine.sp`, supplied apart so that the lane's energy leaves them out). The model rebuilds the same 127-symbol waveform by superposition with the same codes and the lane bench's own aggressors.

| Lane figure | tt extracted driver | tt model | ss extracted driver | ss model | ff extracted driver | ff model |
| --- | --- | --- | --- | --- | --- | --- |
| Bit errors / bits compared | 0 / 254 | | 0 / 254 | | 0 / 254 | |
| Eye height at the slicer input, each transmit phase from a pulse through a 4/8 um inverter: lower (mV) | 186.9 | 187.4 | 166.6 | 172.1 | 183.0 | 178.8 |
| Eye height at the slicer input: middle (mV) | 184.8 | 188.7 | 168.0 | 177.2 | 177.7 | 181.0 |
| Eye height at the slicer input: upper (mV) | 189.4 | 194.3 | 165.6 | 173.7 | 180.0 | 180.8 |
| Worst eye height difference, in % of the transistors' (limit 20) | 2.60 | | 5.45 | | 2.33 | |
| Eye width, worst of the three (UI) | 0.802 | 0.832 | 0.680 | 0.720 | 0.860 | 0.892 |
| Sampling offset of the slicer clock edge from the middle eye's centre (ps) | -149.1 | -136.6 | -150.1 | -154.6 | -121.3 | -107.2 |
| Energy per bit (pJ) | 5.248 | | 4.671 | | 5.970 | |
| Phase code, trim codes down / up, trained on the model | 68, 16 / 14 | | 43, 17 / 15 | | 82, 16 / 13 | |
| Two-die power-up on the model (word clocks; APB master back to back, see Logic and model) | | 3,578 | | 3,577 | | 3,580 |
| Rotation trained on the model / position found by correlation | 6 / 4 | | 8 / 3 | | 5 / 7 | |
| Time points, Newton iterations of the lane run | 14,508, 56,486 | | 12,855, 48,417 | | 17,136, 67,554 | |
| CPU time of the bench, and of its lane run (min) | 10.5, 7.9 | | 9.6, 7.0 | | 11.8, 9.2 | |

![Eye at tt](doc/eye_tt.png) ![Eye at ss](doc/eye_ss.png)

- The eyes are drawn by `scripts/plot_eye.py` from the lane runs of the CI run of 25ae82b (126 of the compared symbols, two UI a trace).
- Figures from the CI run of 25ae82b, the same to the last digit as that of 8510e64: the driver is its extracted layout (capacitance only) and every other block its schematic, in the transistor lane and in the model's block runs. The model's eyes lie within 5.5% of the transistor lane's at every corner.
- Against the CI run of de08a0b, whose power-up trained one die in loopback on the model with 16 lanes: eyes 190.0 / 184.8 / 187.2, 168.1 / 168.2 / 165.1 and 179.1 / 178.2 / 179.1 mV, widths 0.806, 0.678 and 0.860 UI, 5.254, 4.673 and 5.973 pJ/bit, on codes 68, 15 / 15 at tt, 44, 17 / 15 at ss and 83, 16 / 13 at ff. The two-die power-up trained other codes (one trim_up step at tt, one phase code at ss and ff), which moved the eyes by up to 4 mV, and the bench's CPU rose by the two-die cocotb power-up and by a machine shared with other runs.
- Against the CI run of 5b8c143, on the driver's schematic with its 20 fF wire estimate: eyes 189.9 / 184.9 / 187.5, 170.7 / 172.5 / 168.3 and 176.6 / 175.4 / 175.9 mV, widths 0.812, 0.692 and 0.868 UI, and 5.05, 4.49 and 5.76 pJ/bit at tt, ss and ff, on the same trained codes at every corner. The drawn wiring (186 fF on `seg` and the legs' straps) slows the driver's edges by 3 to 8% and costs about 4% of energy; at ss the eyes lost 2.6 to 4.3 mV and 0.014 UI, at tt they moved by 0.3 mV at most, and at ff they rose by 2.5 to 3.2 mV (not analysed further).
- The trained clock edge sits 110 to 150 ps ahead of the middle eye's centre, because the model samples each threshold at its slicer's aperture (99 to 140 ps at tt, 123 to 160 at ss, 77 to 114 at ff), and training centres that sampling instant. With the aperture added, the model's middle slicer samples 26, 10 and 11 ps ahead of the centre at tt, ss and ff. The slicers' kick peaks 60 to 110 ps after the clock edge, so at the lane bench's phase sources and trained codes it lands on the eye centre and lowers the lower eye by 7 to 12 mV (`slicer_kickback` in `signoff/pending`); the eye heights at the slicer input depend on where the kick lands, which moves with the skew between the transmit data and clock phases.
- The rotation is printed, not carried: the transistor lane ends at `rx_d24`, ahead of the word alignment, and the model's receive pipeline is not timed to the transistors' (`signoff/pending`). The bench places the compared symbols by correlation.
- The run sends 8 symbols of lead ahead of the 127 compared ones and stops 9.3 ns after the last of them (80.3 simulated ns, 17,243 equations, of which 666 are the internal nodes of the three drivers' one-a-finger resistors). In the runs made to set that tail, the `rx_ck250` edge that carries the last compared word came at most 8.70 ns after that symbol's slot (ss, phase code 56), and in the CI run 0.74 ns of the tail was left at ss. A run that ends before its last word is captured fails. At ff with the codes of the previous CI run, a lead of 16 or 32 symbols moved no eye by more than 0.2 mV, and the 127 symbols split over two runs moved none by more than 0.7 mV, once the aggressor streams were placed by compared symbol rather than by run.
- The loads moved the eyes by up to 4.2 mV at the old codes, because the spine's 250 fF on each clock pad delays sampling by 15 to 21 ps at a given code and moves the kick within the symbol (at ff, a code that restores the old sampling point moves no eye by more than 1.7 mV). One run instead of two moved no eye by more than 1.9 mV.
- Against the CI run of 6e54985 (two runs a corner, no calibration or spine load, codes 82, 56 and 36): eyes 192.3 / 193.5 / 192.3, 178.4 / 177.7 / 174.4 and 177.8 / 180.6 / 180.1 mV, widths 0.812, 0.690 and 0.868 UI, 5.02, 4.46 and 5.58 pJ/bit, and offsets -12.4, -9.3 and -19.4 ps at tt, ss and ff. The eyes fell by up to 8.6 mV (tt middle), mostly because the kick lands on the eye centre at the new codes, and the energy rose by about 1% with the spine's load on the forwarded clock.
- A short run proves no low error rate. The lane compares 254 bits at each corner, and ngspice's devices add no noise in a transient.

### CPU time

The CI run of 25ae82b on a clean clone with an empty HOME took 14.1 minutes of wall time on eight cores of this machine and 84.2 CPU minutes, against 120 allowed. It builds the driver's layout and extraction (Magic, a few seconds), runs `signoff run signoff/driver.toml` (DRC, LVS, extraction, the driver's row at three corners and its fault) and then `signoff run signoff/lane.toml`, whose logic fault reruns one case of the logic bench on a patched copy (about 1 CPU minute). `.ci/run` prints this table at its end from the shell's `times` and the `bench_cpu_s` that every command bench prints from `rusage` (its own Python, ngspice and Icarus).

| Bench | Runs | CPU minutes |
| --- | --- | --- |
| lane | 3 | 31.9 |
| model | 3 | 13.5 |
| trim | 23 | 10.8 |
| logic | 1 | 6.9 |
| driver_levels (3 runs), cal_offset (30 runs), offset (30 runs), pytest, Magic and the sign-off tool, by difference | | 21.1 |
| whole CI run | | 84.2 |

- Against the CI run of de08a0b (42.5 CPU minutes): the calibration comparator's offset bench adds about 16 CPU minutes (30 runs of about 30 CPU s at `reltol=1e-5`), the two-die logic bench 6.2, the two-die power-up and corner suite about 2 a corner in the model and lane benches, and the confirmation steps 3 in the trim bench.
- The lane runs did the same work as in the CI run of de08a0b (14,508 against 14,547 time points at tt, and 56,486 against 56,575 Newton iterations) in 474, 420 and 553 CPU s at tt, ss and ff against 330, 300 and 438. The runs shared the machine with the 30 offset runs of the new bench, and the time a Newton iteration took rose with that load.
- The run pinned to two cores (`taskset -c 0,1 bash .ci/run`) was last made on a clean clone of 6f063b2, on the driver's schematic: 18.3 minutes and 36.0 CPU minutes. It was not repeated. At 84 CPU minutes a two-core machine needs about 45 minutes of wall time.

### Trim, offset and calibration comparator

The trim bench (`python3 -m verification.trim`) runs the logic in Icarus with the C library's level search (`d2d_search_levels`, three decisions a step), and every decision comes from the transistor predriver, driver, pad, tap ladder and calibration comparator in one ngspice session. Each distinct decision (codes, held level, tap and swap) is one short transient from the operating point at the present codes, run until valid rises, and its repeats take its answer, so a run simulates 32 to 36 windows for the logic's 108 decisions (28 search steps and 8 confirmation steps, three decisions each). The logic gets valid and the decision after the window's own latency, and valid falls after the measured release. The pad levels before and after trim are operating points in the same session. At tt nominal the bench also runs the search against one continuous session in step with the logic, as the bench did before, and prints the codes by which the two differ (`trim_history_codes_moved`, 0 in the CI run). All 17 lanes of the logic take the one transistor lane's decision. The driver is its extracted layout, and the bench prints which netlist it was given.

| Trim figure (extracted driver) | tt | ss | ff |
| --- | --- | --- | --- |
| Level-mismatch ratio before / after trim, nominal (limit 0.92 after) | 0.955 / 0.978 | 0.971 / 0.980 | 0.925 / 0.997 |
| Ratio after trim, worst at -40 and 125 C and VDDQ 0.57 and 0.63 V | 0.9731 | 0.9796 | 0.9697 |
| Ratio before trim, worst over the same points | 0.9284 | 0.8642 | 0.8919 |
| Ratio after trim, 8 mismatch samples | 0.9647 to 0.9968 (before 0.9510 to 0.9596) | | |
| Decisions of a search, windows simulated, word clocks | 108, 32 to 36, 1,771 | 108, 34 to 36, 1,771 | 108, 32 to 35, 1,771 |
| CPU time a run (s) | 20.5 to 33.3, 79.8 with the history check at tt nominal | | |

- Figures from the CI run of 25ae82b, the same ratios as the CI run of de08a0b, whose search had no confirmation steps (84 decisions, 28 windows, 15.6 to 20.8 CPU s a run). The nominal and at-point figures are those of the driver's schematic to the last digit (capacitance-only extraction, decisions from operating points and short windows; `signoff sim ... trim --schematic` at each corner). The mismatch samples draw other numbers on the extracted netlist, whose instances differ from the schematic's: on the schematic the same seeds give 0.9715 to 0.9951 after trim (before 0.9508 to 0.9578).
- Against the CI run of 5b8c143 (the driver's schematic with the base resistor and a 20 fF wire estimate): worst after at the points 0.9724 / 0.9793 / 0.9696, before 0.9279 / 0.8646 / 0.8911, mismatch samples 0.9608 to 0.9973. The windows run at `reltol=1e-5`, because at `1e-4` decisions within about 0.6 mV of the trip point came out wrong either way.
- The first window of every run is repeated at the end of the session and must give the same decision and latency, which shows that no alter or new transient redrew the mismatch. By hand, samples 2, 4, 5, 7 and 8 flipped at the same codes in the window session and in the continuous session of the same seed, and samples 1, 3 and 6 one code apart, where the continuous session's `reltol=1e-4` decided within a few tenths of a mV of the trip point.

The offset bench (`benches/offset.sp`) ramps the slicer's differential input slowly across its trip point from both sides, one mismatch sample a run. Over 30 samples at tt the sigma is 7.06 mV at the VDDQ/6 common mode (the figure judged), 5.28 mV at VDDQ/2 and 3.24 mV at 5 VDDQ/6, over the 6 mV limit at the low threshold (`signoff/pending`). A resized slicer reached 4.68 mV but made the lane err at ss, so it was not kept (`doc/attempts`).

The calibration comparator's offset bench (`benches/cal_offset.sp`) ramps the pad slowly up and down through each tap in four passes of finer steps, one mismatch sample a run, and takes each trip point as the mean of its up and down flips (resolved to about 0.05 mV). Over 30 samples at tt the sigma is 5.99 mV at the VDDQ/3 tap and 3.21 mV at 2 VDDQ/3, against 7 mV in the project's own rows, the sigma from which the library's separation limit follows. The bench runs at `reltol=1e-5`, because at `1e-4` 7 of 30 samples flipped more than once on a monotone ramp. A run takes about 29 CPU seconds.

The comparator and ladder figures come from their own benches (`signoff sim signoff/lane.toml cal_comparator --corner C`, and `tx_ladder`), which no row uses, so CI does not run them. The comparator's runs are at `reltol=1e-4` and gave the same figures as its first runs at the default tolerance.

| Calibration comparator and tap ladder (schematic) | tt | ss | ff |
| --- | --- | --- | --- |
| Wrong decisions at 1 and 20 mV around both taps, both swaps | 0 | 0 | 0 |
| Valid after the clock edge (ns) | 2.41 | 2.84 | 1.96 |
| Tap error at the sampling instants (mV) | 0.10 | 0.19 | 0.08 |
| Ladder current (uA) | 47.1 | 37.3 | 59.4 |

The comparator samples the pad and the selected tap onto two 0.35 pF hold capacitors ahead of a PMOS StrongARM, so the pair's turn-on charge never reaches the pad or the ladder, and its swap exchanges the pair's own inputs. Its bench runs at `reltol=1e-4`, because a held difference of a few mV drifts during the evaluation at the default tolerances; the trim bench's windows, which decide within tenths of a mV of the trip point, run at `1e-5`.

### Logic and model

The logic bench (`make logic`, bench `logic`) runs two dies in Icarus, each with its own library, die A's drivers through the model to die B's slicers and die B's to die A's, with the sideband between their logic. The model is at its design values, and die B's clocks run at another phase than die A's: its `pclk` 3 ns later, and its `tx_ck250` 1 ns after its own `pclk` where die A's shares its edges. Every case checks each delivered word against the fabric words sent: in order, none repeated, none that was never sent. Cases that need a trained link load the states that the power-up case left and write them back through the registers. The statistics case runs the library against the model at register level, with no RTL. The word clocks of the power-up and the re-trims are those of an APB master that completes each access in two `pclk` cycles, back to back, with no software time between accesses. A master with one idle `pclk` after each access takes longer than 4,000 word clocks to power up.

| Case | Asserts | In the CI run |
| --- | --- | --- |
| `power_up_two_dies` | resets 64 word clocks apart, both libraries start at their own release; all 17 lanes trimmed and trained on both dies, fabric words on all 16 lanes both ways from the first, within 4,000 word clocks (APB master back to back, see above) | 3,641 word clocks |
| `power_ups_1000_at_register_level` | 1,000 power-ups at 1 mV of comparator noise and the model's 6 mV offset spread, two broken comparators planted in each: healthy lanes failed and broken comparators passed, both 0 | 0 of 15,000 and 0 of 2,000 |
| `retrim_both_dies_with_traffic` | a level re-trim on one die and a phase re-trim on the other at once, both ways round: non-fabric words delivered valid and fabric words lost both 0 | 0 and 0, of 34,034 and 33,736 delivered |
| `broken_comparators_flagged` | a swap input that does nothing with 10 mV of offset, 20 mV rms of noise, stuck low and stuck high in one search: each flagged, every other lane trimmed | results 7, 7, 3, 3 |
| `comparator_muted_in_retrim`, `comparator_never_answers` | a comparator that stops answering in a re-trim, or never answers: `no_decision`, codes kept | |
| `one_die_reset_in_traffic` | die A reset alone for 200 word clocks in mid-traffic retrains while die B's library services the link; no word delivered corrupted, every lost word flagged | die A back in 3,636 word clocks, die B realigned once, 32 of A's and 400 of B's words lost |
| `receive_clock_stops_in_traffic` | die B's receive clock stops for 200 word clocks: `rx_lost`, die A's `tx_ready` low, die B realigns after a divider reset, no word delivered corrupted | die A held 133 word clocks after the stop |
| `sideband_messages_dropped` | a request, an acknowledgement and a heartbeat each dropped once in phase re-trims, which end resumed | |
| `sideband_message_cut_and_flipped` | a request with a flipped bit and three cut in mid-message are dropped, and every later message decodes | |
| `both_dies_ask_at_once`, `far_hold_level_request` | two phase re-trims started in the same clock; a far die asked to hold level 2 | |
| `vddq_beyond_trim_range`, `vddq_just_out_with_offset` | the shared rail beyond the trim range fails every lane of both dies; a level 2.3 mV out with 10 mV of comparator offset fails too | |
| `vddq_difference_10mv` | die B's rail 10 mV above die A's: power-up and 128 words a lane both ways | 3,577 word clocks |
| `rx_word_at_rx_clock_phases` | die B's `rx_ck250` at four phases against its `rx_ck125` crossing and its `pclk` | |
| `retrim_20_without_drift`, `retrim_20_with_drift` | codes within one step over 20 re-trims with live neighbours; codes that follow 27 to 125 C and 0.60 to 0.57 V within one step (a re-trim that did nothing would miss by 2 to 3) | |
| `retrim_idle_withdrawn`, `phase_held_by_far_traffic` | a withdrawn idle window gives the codes and `tx_ready` back; the phase code holds while the far die may send fabric words and moves in its window | |
| `one_bit_error_counted_once`, `all_zero_stream_loss_of_signal`, `stopped_receive_clock`, `framing_all_16_rotations` | the checker, loss of signal, a receive clock stopped at power-up, the matcher at 16 rotations on data lanes and the valid lane | |
| `unmapped_address_pslverr`, `register_reset_values`, reset test | PSLVERR, reset values against the SystemRDL on both dies, no unknown output after reset with the receive clocks running or stopped | |

The planted logic fault `valid_lane_late` (`tests/faults/valid_lane_late.patch`, the valid lane's marks taken one word late) fails `power_up_two_dies`: the first fabric word of every lane is lost.

The model bench (bench `model`) makes its block runs at the corner, prints the model's figures, and runs the cocotb bench's corner suite of two dies on the model with those parameters. The model and lane benches of one corner in one sign-off run share the block runs and the aggressor run: the first to lock them makes them, and the other reads them and says from which folder (`shared_block_runs` in the sign-off run's folder), so their CPU is counted once. Figures from the CI run of 25ae82b (model, with parameters from block runs with the extracted driver):

| Model figure | tt | ss | ff |
| --- | --- | --- | --- |
| Two-die power-up, resets 64 word clocks apart (word clocks, limit 4,000; APB master back to back, see above) | 3,578 | 3,577 | 3,580 |
| Level re-trim of 16 lanes and the valid lane (word clocks, stretch 1,000; started right after the search, with nothing drifted; a re-trim after drift walks the flips further and takes longer) | 1,017 | 1,027 | 1,023 |
| Smallest level-mismatch ratio over -40 to 125 C and VDDQ 0.57 to 0.63 V, re-trim running (limit 0.90) | 0.944 | 0.928 | 0.962 |
| Worst sampling offset, die B trained at 27 C and taken to -40 and 125 C with phase re-trim in die A's windows (ps) | 28.1 | 20.9 | 21.0 |
| Estimated BER at that worst point (log10) | -280 | -103 | -251 |
| Eye height, lower / middle / upper, worst lane (mV) | 181.7 / 187.9 / 191.1 | 161.1 / 162.7 / 164.4 | 190.8 / 198.0 / 200.9 |
| Eye width, worst (UI) | 0.824 | 0.694 | 0.862 |
| Phase code of the model's own centring, clock edge from the eye centre / with the aperture (ps) | 70, -114.4 / -2.6 | 82, -133.3 / +3.6 | 84, -89.5 / -1.6 |
| dD/dVDD at that code (ps a mV), and the 18 mV supply term on timing (ps) | -2.66, 48.0 | -3.67, 66.0 | -1.95, 35.1 |
| Kick on the worst eye at the sampling instant (mV) | -10.2 | -8.0 | -11.6 |
| Timing left (ps) / voltage left (mV) after the bounded terms, worst eye | 115.0 / 48.8 | 70.6 / 30.6 | 136.4 / 54.9 |
| Estimated BER at that code (log10) | -322 | -129 | -246 |
| Work of the block runs (million equation iterations, at most 330) | 298.6 | 312.1 | 321.6 |
| Least voltage margin with the receiving die's rail 10 mV from the sending die's (mV) | 47.1 | 29.0 | 53.2 |
| CPU time of the bench, block runs (s) | 272, 114 | 260, 118 | 278, 119 |

- The estimated rates assume 1 mV of Gaussian noise and 2.86 ps of random jitter, after the bounded terms have been taken off as peaks. No transient run carries device noise, so they are estimates, not measurements.
- The model's own codes (centred phase, trims nearest the taps) give the eyes above. The lane bench compares the model with the transistors on the codes that the logic trained on the model (see Lane).
- The model carries 17 lanes: the valid lane is lane 16, beside lane 15 on the far side from the clock pair, and no worst figure above falls on it. A receiving die's rail 10 mV from the sending die's moves each slicer threshold by its fraction of the difference (1.7, 5.0 and 8.3 mV), and costs the worst margin 1.7 mV at tt, on lane 8's lower eye. The calibration comparator's offset sigma in the model is the 6 mV that its mismatch bench measures (4.8 mV before).
- Against the CI run of de08a0b, whose power-up trained one die in loopback with 16 lanes: power-up 2,959 / 2,997 / 3,002 word clocks, re-trim 957 / 947 / 951, drift ratio 0.944 / 0.928 / 0.957, drift offset 27.5 / 20.9 / 21.0 ps. The two-die power-up adds the sideband's requests and the flips' confirmations, and the re-trim its local window and the valid lane.
- Against the CI run of 5b8c143, on the driver's schematic: power-up 2,959 / 3,007 / 3,002 word clocks, re-trim 953 / 951 / 953, drift ratio 0.951 / 0.918 / 0.961, drift offset 24.9 / 22.9 / 21.6 ps, eyes 183.0-192.5 / 164.8-167.9 / 189.5-200.0 mV, block work 290.4 / 304.1 / 312.5 million.
- Against the CI run of 6e54985, at tt / ss / ff: power-up 2,989 / 2,987 / 3,059 word clocks, re-trim 955 / 1,012 / 949 (now within the stretch aim at every corner), drift offset 13.2 / 17.1 / 12.2 ps, its BER estimate -533 / -361 / -533, centred phase codes 82 / 56 / 37 with offsets +6.7 / -6.0 / +7.4 ps, and eyes 198.8-200.1 / 175.6-177.7 / 206.3-207.2 mV. The codes and offsets moved because each threshold is now sampled at its aperture, so training places the clock edge ahead of the eye centre. The eyes moved mostly by the kick, which lands on the eye centre at the aperture-centred codes. The drift offset is now taken at the aperture's sampling instant, and the BER estimates moved because the 10 mV of supply noise is a bounded peak instead of a Gaussian term and the 18 mV core supply term through dD/dVDD was added.

### Blocks

Block figures, each from its own bench in `benches/` (`signoff sim signoff/lane.toml BENCH --corner C`). The sign-off run judges only the lane's rows, so these benches run by hand or through the make targets.

| Block | Figure | tt | ss | ff |
| --- | --- | --- | --- | --- |
| driver | output resistance, levels 0 to 3 at mid code (ohm) | 33.5, 35.0, 35.8, 36.2 | 43.3, 45.3, 46.7, 48.8 | 26.9, 28.1, 28.4, 27.9 |
| driver | resistance spread, mid code / trimmed codes | 7.9% / 9.2% | 12.6% / 13.3% | 5.4% / 7.1% |
| driver | static current at level 1 / level 2 (mA) | 8.2 / 7.7 | 5.4 / 5.0 | 11.7 / 11.2 |
| driver | level 1 at trim codes 0 / 16 / 31 (mV) | 247.7 / 199.3 / 168.3 | 236.4 / 190.8 / 161.5 | 261.6 / 209.8 / 176.6 |
| driver | level 2 at trim codes 0 / 16 / 31 (mV) | 356.5 / 404.4 / 434.9 | 338.5 / 383.3 / 412.0 | 377.5 / 428.3 / 460.5 |
| driver | pad 10-90% rise / fall into the line and receiver, schematic (ps) | 166 / 165 | 208 / 204 | 145 / 146 |
| driver | the same, extracted driver (ps) | 173 / 172 | 219 / 215 | 149 / 150 |
| predriver | supply power, every leg switching every UI (mW) | 5.63 | | |
| pad | capacitance at 0.3 V (fF) | 200 | 214 | 188 |
| channel | loss at 1 GHz, 50 ohm ports (dB) | 2.01 | | |
| channel | pulse against inverse FFT of S21 (% of peak) | 0.12 | | |
| retimer | every symbol clear of its mux window guard (326 devices) | yes | yes | yes |
| mux4 | phase to output delay, rise / fall (ps) | 213 / 214 | 282 / 274 | 167 / 173 |
| clock_path | D at codes 0 / 64 / 127 at 27 C (ps) | 2133 / 2779 / 3473 | 2750 / 3556 / 4413 | 1727 / 2253 / 2828 |
| clock_path | drift of D from -40 to 125 C, codes 0 / 127 (ps) | 77 / 168 | -20 / 58 | 114 / 203 |
| delay_line | range (ps), largest step (ps) | 1334, 18.4 | 1699, 21.6 | 1060, 15.1 |
| delay_step | divider edges counted / expected, runt pulses | 282 / 282, 0 | 282 / 282, 0 | 282 / 282, 0 |
| reset_retimer | distinct starting edges over 100 releases | 1 | 1 | 1 |
| iq_divider | clock to ph0 (ps), duty of ph0 | 345, 47.3% | 440, 46.8% | 273, 47.7% |
| strongarm | decision with 5 mV in, worst common mode (ps) | 444 | 527 | 357 |
| strongarm | kick on a 50 ohm source, low / middle / high threshold (mV) | 17.5 / 15.0 / 10.5 | 14.2 / 12.4 / 9.4 | 22.1 / 18.7 / 12.4 |
| rx_ladder | worst tap error at the sampling edges (mV) | 1.0 | 1.1 | 0.7 |
| demux | setup / hold margin of the capture (ps) | 548 / 1259 | 482 / 1323 | 582 / 1206 |
| demux | threshold cases wrong, of 24 at 5 mV from both sides | 8 | 9 | 8 |
| demux_reset | distinct starting edges over 200 releases | | 1 | 1 |
| cal_comparator | wrong decisions at 1 mV around both taps, both swaps; valid delay (ns) | 0; 2.41 | 0; 2.84 | 0; 1.96 |
| tx_ladder | tap errors at the sampling instants, VDDQ/3 / 2 VDDQ/3 (mV) | 0.10 / 0.10 | 0.14 / 0.19 | 0.08 / 0.07 |

Each figure comes from the last run of its bench at that corner with the blocks as committed (the driver's DC rows are the same on its schematic and its capacitance-only extraction); the pad, channel, reset_retimer and iq_divider figures are from the runs that closed those blocks' repairs, and the clock_path figures from `make drift` with 20 fF on the delayed clock, as in the lane. The demux errors are low and middle thresholds approached from below and decided high, because the slicers' kick lifts the pad by up to 31 mV against the stiff ladder taps, which is still open (see `doc/failures.rst`). Every transient block bench prints its highest and lowest node voltage (`node_high_v`, `node_low_v`, `beyond_rail_mv`). The delay line, the demux, the retimer and the benches that carry the delay line still go more than 100 mV beyond a rail (`signoff/pending`).

### Definitions

- Eye height is the smallest vertical opening of each eye at its centre time over every symbol compared: the lowest sample of the symbols above the eye less the highest sample of the symbols below it.
- Eye width is the horizontal opening at the eye's slicer threshold: the longest run of sampling phases in which every symbol above the eye stays above the threshold and every symbol below stays under it. Its centre time is the middle of that run.
- Energy per bit is the energy drawn from the lane's VDD and VDDQ (transmitter with its calibration comparator, forwarded clock and receiver with its clock path) over the 127 compared symbols, divided by 254. The bench's phase generator, data sources and aggressors, and the other fifteen clock receivers on the spine, are not counted.
- The sampling offset is the mean phase of the slicer clock edges against the centre of the middle eye, positive when late. The StrongARM's aperture is not added; the model prints it beside this figure with the aperture added as well.
- A slicer's aperture is the time after its clock edge at which an input edge like the line's, crossing the threshold, stops moving the decision (the mean of a rising and a falling edge, bisected in the `slicers` block run).
- The alignment is the position, within the receive word, of the first compared symbol. The bench finds it by correlating the received symbols with the ones sent, where the best placement must agree on 90% of the symbols and beat every other placement by a quarter of them.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item stands in `signoff/pending`.
- ngspice 45 and the SKY130 PDK under `$PDK_ROOT`.
- Magic 8.3 with the kit's `sky130A.magicrc`, which draws, checks and extracts the driver (`make layout`); the sign-off tool runs Magic, Netgen and KLayout for the drawn block's DRC and LVS. `make layout-png` needs KLayout's Python module at `$PYTHON_EXE`.
- Python 3.11 with numpy, pytest, matplotlib, cocotb with cocotbext-apb, and PeakRDL with systemrdl-compiler (`requirements.txt`).
- Icarus Verilog 13 for the logic bench, gcc and make for the calibration library, and Yosys for `make rtl-synth`.

## Use

Set up and run the lane at the typical corner:

```
python3 -m pip install -r requirements.txt && make lane
```

Set up and pass the tests, which is what CI runs through `.ci/run`:

```
python3 -m pip install -r requirements.txt && make test
```

`make lane` runs the lane bench at tt through the sign-off tool, whose budget is 60 minutes a corner so that a two-core machine, where two corners share the cores, can finish it; `make lane-ss` and `make lane-ff` run the other corners. `make lane-long` runs the transistor lane at tt outside the tool, with codes from its own DC trim sweep and clock path run instead of the model's.

`make test` runs the measurement tests, builds the driver's layout and extraction (`make layout`), runs `signoff run signoff/driver.toml` and then `signoff run signoff/lane.toml`, and prints `signoff/pending`. In the CI run of de08a0b the driver's configuration ends `SIGNOFF PASS` and the lane's `SIGNOFF OPEN`: 17 of its 23 rows met, and every failed item on the pending list. `.ci/run` then prints the CPU time of each bench and of the whole run (`python3 -m pam4lane.cpu`). Other targets:

| Target | What it runs |
| --- | --- |
| `make layout` | the driver's GDS (`build/layout/driver.gds`) from `layout/driver.tcl` with Magic's DRC count, and its extraction joined leg by leg (`build/layout/driver.spice`) |
| `make layout-png` | `doc/driver_layout.png`, drawn from the GDS by the same script |
| `make blocks` | every block bench at tt |
| `make lane-options` | a 30-symbol lane run with the lane's solver options (KLU, device bypass, trapezoidal, 20 ps largest step) and one with the options as the lane first landed (Sparse, Gear, 5 ps); both must give the same bits and every eye within 2 mV (last run on the lane before its calibration and spine loads) |
| `make drift` | the clock path delay at codes 0, 64 and 127 at -40, 27 and 125 C, at each process corner |
| `make channel`, `make delay`, `make demux-margins` | the runs that answer the first design review |
| `make logic` | the logic bench in Icarus around the model at its design values |
| `make model`, `make model-corners` | the model bench at tt, or at every corner: block runs, the model's figures and the cocotb corner suite |
| `make registers` | the C header and the register table, generated from `rtl/registers.rdl` |
| `make calibration` | the calibration library, `calibration/build/libd2dcal.so` |
| `make rtl-synth` | the logic through Yosys with generic cells, failing on any latch |
| `make crossed` | the shortest bench of every block at four crossed corners outside CI (`benches/crossed.toml`, results in `build/crossed/`, record in `doc/crossed_corners.rst`) |

## Layout

| Path | Contents |
| --- | --- |
| `design/` | one SPICE subcircuit a block, and the levels above them (`tx_lane.sp`, `clock_forward.sp`, `rx_lane.sp`, `clock_spine.sp`, `lane.sp`) |
| `benches/` | ngspice decks for each block |
| `layout/` | the driver's Magic script, its extraction script, the joining of each leg's fingers (`merge.py`) and the picture's renderer |
| `pam4lane/` | the transistor lane's deck and runs (`lane.py`), its measurement code, and the CI run's CPU table (`cpu.py`) |
| `rtl/` | the logic in SystemVerilog and its register description in SystemRDL |
| `calibration/` | the C calibration library and its generated register header |
| `verification/` | the cocotb bench of the logic and the library around the model, and the trim bench around the transistor comparator |
| `model/` | the peak-distortion model of 17 lanes, its block runs, and the command bench of the model and of the lane |
| `scripts/` | generators of committed files |
| `signoff/` | the sign-off configurations (`driver.toml` for the drawn driver, `lane.toml` for the slice), the locked limits and the pending list |
| `doc/` | design review, design failures, plots |
| `tests/` | pytest tests of the measurement code, the model, the library's bench and the layout's netlist joining; `tests/faults/` holds the planted fault |
