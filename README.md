# moulin-four: PAM4 die-to-die data slice in SKY130

moulin-four is the data slice of a die-to-die PHY for an interposer, designed at transistor level in SKY130. Each lane sends single-ended PAM4 at 2 GBd (4 Gb/s) over a 3 mm interposer line to an unterminated receiver, with a forwarded 1 GHz differential clock. The transmitter is an N-over-N driver: three pull-up and three pull-down LVT NMOS segments from one VDDQ of 0.6 V make the levels 0, 1/3, 2/3 and VDDQ, with a poly resistor in every finger (at the pull-up sources and the pull-down drains) and a shared 18 ohm poly resistor to the pad, which hold the output resistance at 33 to 36 ohm in every level at tt and at most 49 ohm at ss. Two independent trims place the middle levels. The receiver samples the pad with twelve StrongARM slicers on four 500 MHz phases and hands 24 bits at 250 MHz to the logic.

The logic for 16 lanes (SystemVerilog at 125 MHz) and a C library trim the levels, train the phase and align the words through registers alone. A Python peak-distortion model of the 16 lanes, with its parameters from block runs at each corner, stands in for the transistors in the logic's cocotb bench.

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

The logic (`rtl/`) serves 16 lanes and one forwarded clock. Its ports are those of `d2d_logic`, and its registers are described once, in SystemRDL (`rtl/registers.rdl`). PeakRDL generates the C header (`calibration/d2d_regs.h`) and the register table (`doc/registers.md`) from it with `make registers`. The APB block is written by hand from the same description, because Icarus 13 cannot read the block that PeakRDL-regblock generates (it stops at its unpacked structs). The logic bench checks the hand-written block against the SystemRDL, register by register.

| Module | Function |
| --- | --- |
| `apb_regs` | APB3 registers, PSLVERR on an unmapped or unaligned address |
| `tx_gearbox` | Gray map of fabric words, PRBS7, framing word or a held level, 32 bits at 125 MHz to 16 bits at 250 MHz |
| `prbs7_gen` | PRBS7 (x^7 + x^6 + 1), 32 bits a clock, first bit in bit 31 |
| `rx_gearbox` | thermometer decode, word boundary by rotation, framing matcher over the 16 rotations, `rx_word` on `rx_ck125` |
| `prbs7_check` | seeds from the stream and then runs its own sequence, so a flipped bit counts once; loss of signal on an all-zero word |
| `cal_engine` | clocks the calibration comparators of the selected lanes, a time-out on every decision, majority of the votes |
| `d2d_logic` | the top: phase walker, `tx_ready`, reset synchronisers, the crossings to and from the receive clock |
| `sync_bits`, `reset_sync` | the two-flop synchroniser of every crossing, and the reset of each clock domain |

- `tx_ready` of a lane is high only while it sends fabric words, so it is low from the start of a calibration until codes and data path are restored.
- The phase code walks to its target one LSB at a time, and only while every lane is idle (`tx_idle`) or held (`tx_ready` low).
- Error counts, loss of signal and the framing matcher's result reach `pclk` through a snapshot every 32 word clocks. A snapshot that gets no answer within 64 word clocks still ends, with the activity bits low, so a stopped receive clock shows and no poll hangs.
- `make rtl-synth` runs the logic through Yosys with its generic cells and fails on any latch: 25,075 cells, 5,424 of them flip-flops.

### Calibration library

The library (`calibration/`, built with gcc by `make -C calibration`) works through the registers alone, by one bus interface of three functions, so the cocotb bench drives it through ctypes and cocotb's bridge between threads and coroutines. Every poll has a time-out. `calibration/README.md` lists its functions, options and status codes.

- Levels: `trim_down` places level +1 against the VDDQ/3 tap and `trim_up` places level +2 against the 2 VDDQ/3 tap, on all 16 lanes at once. Each search finds the flip code with the comparator's inputs plain and swapped, tests the rail codes themselves, and takes the midpoint of the two flips. A lane fails when either polarity ends at a rail without a flip, when both give one output at every code, or when a decision does not arrive.
- Phase: a coarse sweep of the code on the PRBS checkers, then a bisection of both edges of the widest window that has a failing point on each side. The code is the centre of the window that every working lane passes.
- Alignment: the framing word, the rotation that the matcher found, and a PRBS check at the final code.
- Re-trim: levels of the lanes that ask for an idle window, from their present flips, 7 decisions a step, and phase one LSB a step while every lane is idle, with alignment checked after a move.

### Model

The model (`model/`) is a peak-distortion analysis of 16 lanes with two data neighbours each and the shielded clock pair between lanes 7 and 8. Its parameters come from block runs at the corner (`make model` runs them at tt through the sign-off tool, `make model-corners` at every corner):

| Block run | Gives |
| --- | --- |
| `levels` | pad levels 1 and 2 against both trim codes, VDDQ (0.57 to 0.95 V) and temperature (-40, 27, 125 C), driver and pad |
| `pulse` | rising and falling step responses at the slicer input, far-end and near-end crosstalk, from mux4 to the receive pad with the slicer load |
| `forward` | the forwarded clock's crossing at the receive pads, and its coupling onto a quiet data line |
| `clock`, `drift` | clock path delay D at five codes at the corner's temperature, and at codes 0 and 127 at the far end of the range |
| `slicers` | trip points of the three slicers on the ladder taps |

The eyes are built from the cursors of the pulse response with the worst-case ISI and crosstalk, and their height, width and sampling offset come with a voltage and a timing budget. The BER estimate is an estimate: it assumes Gaussian noise of 1.74 mV (the budget's 10 mV of supply noise and switching taken as 7 sigma, and 1 mV of slicer noise) and 2.86 ps of random jitter (20 ps taken as 7 sigma), because the transient runs carry no device noise. In the time domain the model sums the step responses over the symbol history and samples at the instant that D(code, temperature, VDD) gives, so a phase move can shift the word boundary as it does on the transistors. The calibration comparator sees the pad's DC level against its tap, with 4.8 mV of offset sigma, 1 mV of noise and 9 mV of near-end crosstalk from each live neighbour.

At its design values (typed from the block figures below, `Parameters.design()`) the model takes the logic bench without a simulation. There the trims reach both taps from 0.57 to 0.63 V of VDDQ and -40 to 125 C with about 15 mV to spare, and a level leaves the trim range only above about 0.92 V of VDDQ at 27 C. The transistor driver behaves alike (level 2 at code 31 falls below its tap from about 0.86 V at tt and 27 C), because the finger resistors keep it nearly linear, so the logic bench finds the lowest VDDQ at which every lane has a level beyond its range and runs its out-of-range cases 30 mV and 2 mV above it (about 0.95 and 0.92 V).

## Results

Every figure below comes from simulation in ngspice of the schematics (no block is extracted yet), or from the model with parameters from schematic block runs, and each table says which. The lane runs on the codes that the logic and the C library found on the model at the same corner. The figures are those of the CI run of `signoff run signoff/lane.toml` on a clean clone of commit 6e54985, unless a row names another run.

### Lane

The lane bench (`python3 -m model.bench --lane`) makes the model's block runs at the corner, runs the cocotb power-up of 16 lanes on the model, and then runs the whole transistor lane with the phase code and the two trim codes that the logic found for lane 3 (two data neighbours, as the transistor lane's two aggressors). The lane carries the 127 symbols of PRBS7 through the pads and the channel at each corner of the specification. The model rebuilds the same 127-symbol waveform by superposition with the same codes.

| Lane figure | tt schematic | tt model | ss schematic | ss model | ff schematic | ff model |
| --- | --- | --- | --- | --- | --- | --- |
| Bit errors / bits compared | 0 / 254 | | 0 / 254 | | 0 / 254 | |
| Eye height, lower (mV) | 192.3 | 199.0 | 178.4 | 179.6 | 177.8 | 207.2 |
| Eye height, middle (mV) | 193.5 | 199.8 | 177.7 | 183.2 | 180.6 | 208.4 |
| Eye height, upper (mV) | 192.3 | 200.4 | 174.4 | 180.7 | 180.1 | 207.8 |
| Worst eye height difference, in % of the transistors' (limit 20) | 4.23 | | 3.59 | | 16.52 | |
| Eye width, worst of the three (UI) | 0.812 | 0.848 | 0.690 | 0.746 | 0.868 | 0.882 |
| Sampling offset from the middle eye's centre (ps) | -12.4 | +3.2 | -9.3 | -6.0 | -19.4 | -2.6 |
| Energy per bit (pJ) | 5.02 | | 4.46 | | 5.58 | |
| Phase code, trim codes down / up, trained on the model | 82, 16 / 14 | | 56, 17 / 15 | | 36, 16 / 13 | |
| Power-up calibration on the model (word clocks) | | 2,989 | | 2,987 | | 3,059 |
| Rotation trained on the model / position found by correlation | 5 / 4 | | 6 / 3 | | 6 / 0 | |
| ngspice CPU time of the bench, block runs and lane runs (min) | 44.1 | | 36.9 | | 60.2 | |
| of which the two lane runs (min) | 35.2 | | 27.6 | | 49.9 | |

![Eye at tt](doc/eye_tt.png) ![Eye at ss](doc/eye_ss.png)

- Figures from the CI run of 6e54985 (clean clone, empty HOME). The model's eyes lie 3.3 to 4.2% (tt), 0.7 to 3.6% (ss) and 15.4 to 16.5% (ff) above the transistor lane's, the most at ff, where its pulse run leaves out the slicers' kick.
- The rotation is printed, not carried: the transistor lane ends at `rx_d24`, ahead of the word alignment, and the model's receive pipeline is not timed to the transistors' (`signoff/pending`). The bench places the compared symbols by correlation.
- Each lane corner runs two lane runs side by side, of 64 and 63 compared symbols (49.5 and 49 simulated ns) with 15,025 equations, and each stops 10 ns after its last compared symbol. The runs took 10,395 and 10,286 time points at tt, 8,433 and 8,394 at ss and 12,860 and 12,803 at ff, at 3.8 to 3.9 Newton iterations a point.
- A short run proves no low error rate. The lane compares 254 bits at each corner, and ngspice's devices add no noise in a transient.

The CI run of 6e54985 took 54.6 minutes of wall time on eight cores of this machine, over the 30 minutes aimed at (`ci_time` in `signoff/pending`). On it the unchanged trim runs took 336 to 424 CPU s each, against 204 to 247 s in the CI run of 9dd5843, which took 37.5 minutes. Of its CPU time of about 345 minutes, the 23 trim runs took 147, the lane benches 141 (the two lane runs 113 of it, the model's block runs 28), the model bench's block runs 26 and its cocotb cases about 12, the 30 offset samples 15 and the logic bench about 4. Three attempts at the time are in `doc/attempts` (`ci_time`).

### Trim, offset and calibration comparator

The trim bench (`python3 -m verification.trim`) runs the logic in Icarus with the C library's level search (`d2d_search_levels`, three decisions a step), and every decision comes from one ngspice session of the transistor predriver, driver, pad, tap ladder and calibration comparator, advanced in step with the logic's own time. All 16 lanes of the logic take the one transistor lane's decision. The four pad levels are measured at DC in the same session, before with both trims at mid-scale and after with the codes the library wrote. The driver is its schematic, because it is not drawn yet.

| Trim figure (schematic) | tt | ss | ff |
| --- | --- | --- | --- |
| Level-mismatch ratio before / after trim, nominal (limit 0.92 after) | 0.954 / 0.978 | 0.970 / 0.980 | 0.924 / 0.996 |
| Ratio after trim, worst at -40 and 125 C and VDDQ 0.57 and 0.63 V | 0.9724 | 0.9686 | 0.9696 |
| Ratio before trim, worst over the same points | 0.9279 | 0.8646 | 0.8911 |
| Ratio after trim, 8 mismatch samples | 0.9656 to 0.9913 (before 0.9392 to 0.9643) | | |
| Decisions a search, word clocks | 84, about 1,190 | 84, about 1,190 | 84, about 1,190 |
| CPU time a run (s) | 367 to 402 | 347 to 424 | 336 to 416 |

The offset bench (`benches/offset.sp`) ramps the slicer's differential input slowly across its trip point from both sides, one mismatch sample a run. Over 30 samples at tt the sigma is 7.06 mV at the VDDQ/6 common mode (the figure judged), 5.28 mV at VDDQ/2 and 3.24 mV at 5 VDDQ/6, over the 6 mV limit at the low threshold (`signoff/pending`). A resized slicer reached 4.68 mV but made the lane err at ss, so it was not kept (`doc/attempts`).

The comparator and ladder figures come from their own benches (`signoff sim signoff/lane.toml cal_comparator --corner C`, and `tx_ladder`), which no row uses, so CI does not run them. The comparator's runs are at `reltol=1e-4` and gave the same figures as its first runs at the default tolerance.

| Calibration comparator and tap ladder (schematic) | tt | ss | ff |
| --- | --- | --- | --- |
| Wrong decisions at 1 and 20 mV around both taps, both swaps | 0 | 0 | 0 |
| Valid after the clock edge (ns) | 2.41 | 2.84 | 1.96 |
| Tap error at the sampling instants (mV) | 0.10 | 0.19 | 0.08 |
| Ladder current (uA) | 47.1 | 37.3 | 59.4 |

The comparator samples the pad and the selected tap onto two 0.35 pF hold capacitors ahead of a PMOS StrongARM, so the pair's turn-on charge never reaches the pad or the ladder, and its swap exchanges the pair's own inputs. Its bench runs at `reltol=1e-4`, as the trim bench does, because a held difference of a few mV drifts during the evaluation at the default tolerances.

### Logic and model

The logic bench (`make logic`, bench `logic`) runs 17 cases in Icarus around the model at its design values, and all pass in the CI run: power-up calibration of 16 lanes with data delivered error-free (2,995 word clocks), VDDQ beyond the trim range, VDDQ just out of range with 10 mV of comparator offset, a stuck comparator, a comparator that never answers, an all-zero stream, one bit error counted once, a stopped receive clock, the framing matcher at all 16 rotations, `tx_idle` withdrawn during a re-trim, `rx_word` at four phases of `rx_ck250`, one live lane holding the phase code, 20 re-trims with both neighbours carrying PRBS, an unmapped address, the reset values against the SystemRDL, and the reset test with the receive clock running and stopped. Each failure case ends flagged in the lane's calibration result with no hang.

The model bench (bench `model`) makes its block runs at the corner, prints the model's figures, and runs the cocotb bench's corner suite on the model with those parameters. Figures from the same CI run (model, with parameters from schematic block runs):

| Model figure | tt | ss | ff |
| --- | --- | --- | --- |
| Power-up calibration of 16 lanes (word clocks, limit 4,000) | 2,989 | 2,987 | 3,059 |
| Level re-trim of 16 lanes (word clocks, stretch 1,000) | 955 | 1,012 | 949 |
| Smallest level-mismatch ratio over -40 to 125 C and VDDQ 0.57 to 0.63 V, re-trim running (limit 0.90) | 0.951 | 0.918 | 0.961 |
| Worst sampling offset, trained at 27 C and taken to -40 and 125 C with phase re-trim (ps) | 13.2 | 17.1 | 12.2 |
| Estimated BER at that worst point (log10) | -533 | -361 | -533 |
| Eye height, lower / middle / upper, worst lane (mV) | 198.8 / 199.6 / 200.1 | 177.7 / 175.6 / 175.8 | 206.5 / 207.2 / 206.3 |
| Eye width, worst (UI) | 0.832 | 0.718 | 0.870 |
| Phase code of the model's own centring, sampling offset (ps) | 82, +6.7 | 56, -6.0 | 37, +7.4 |
| Estimated BER at that code (log10) | -545 | -376 | -571 |
| Work of the block runs (million equation iterations, at most 330) | 254.6 | 246.8 | 301.8 |
| CPU time of the block runs (s) | 496 | 507 | 564 |

- The estimated rates assume 1.74 mV of Gaussian noise and 2.86 ps of random jitter. No transient run carries device noise, so they are estimates, not measurements.
- The level re-trim misses the stretch aim at ss by 12 word clocks (`signoff/pending`).
- The model's own codes (centred phase, trims nearest the taps) give the eyes above. The lane bench compares the model with the transistors on the codes that the logic trained on the model (see Lane).

### Blocks

Block figures, each from its own bench in `benches/` (`signoff sim signoff/lane.toml BENCH --corner C`). The sign-off run judges only the lane's rows, so these benches run by hand or through the make targets.

| Block | Figure | tt | ss | ff |
| --- | --- | --- | --- | --- |
| driver | output resistance, levels 0 to 3 at mid code (ohm) | 33.5, 35.0, 35.8, 36.2 | 43.3, 45.3, 46.7, 48.8 | 26.9, 28.1, 28.4, 27.9 |
| driver | resistance spread, mid code / trimmed codes | 7.9% / 9.2% | 12.6% / 13.3% | 5.4% / 7.1% |
| driver | static current at level 1 / level 2 (mA) | 8.2 / 7.7 | 5.4 / 5.0 | 11.7 / 11.2 |
| driver | level 1 at trim codes 0 / 16 / 31 (mV) | 247.7 / 199.3 / 168.3 | 236.4 / 190.8 / 161.5 | 261.6 / 209.8 / 176.6 |
| driver | level 2 at trim codes 0 / 16 / 31 (mV) | 356.5 / 404.4 / 434.9 | 338.5 / 383.3 / 412.0 | 377.5 / 428.3 / 460.5 |
| driver | pad 10-90% rise / fall into the line and receiver (ps) | 166 / 166 | 208 / 205 | 145 / 146 |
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

Each figure comes from the last run of its bench at that corner with the blocks as committed; the pad, channel, reset_retimer and iq_divider figures are from the runs that closed those blocks' repairs, and the clock_path figures from `make drift` with 20 fF on the delayed clock, as in the lane. The demux errors are low and middle thresholds approached from below and decided high, because the slicers' kick lifts the pad by up to 31 mV against the stiff ladder taps, which is still open (see `doc/failures.rst`). Every transient block bench prints its highest and lowest node voltage (`node_high_v`, `node_low_v`, `beyond_rail_mv`). The delay line, the demux, the retimer and the benches that carry the delay line still go more than 100 mV beyond a rail (`signoff/pending`).

### Definitions

- Eye height is the smallest vertical opening of each eye at its centre time over every symbol compared: the lowest sample of the symbols above the eye less the highest sample of the symbols below it.
- Eye width is the horizontal opening at the eye's slicer threshold: the longest run of sampling phases in which every symbol above the eye stays above the threshold and every symbol below stays under it. Its centre time is the middle of that run.
- Energy per bit is the energy drawn from the lane's VDD and VDDQ (transmitter, forwarded clock and receiver with its clock path) over the 127 compared symbols, divided by 254. The bench's phase generator, data sources and aggressors are not counted.
- The sampling offset is the mean phase of the slicer clock edges against the centre of the middle eye, positive when late. The StrongARM's aperture is not added.
- The alignment is the position, within the receive word, of the first compared symbol. The bench finds it by correlating the received symbols with the ones sent, where the best placement must agree on 90% of the symbols and beat every other placement by a quarter of them.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item stands in `signoff/pending`.
- ngspice 45 and the SKY130 PDK under `$PDK_ROOT`.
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

`make test` runs the measurement tests, then `signoff run signoff/lane.toml`, then prints `signoff/pending`. Other targets:

| Target | What it runs |
| --- | --- |
| `make blocks` | every block bench at tt |
| `make lane-options` | a 30-symbol lane run with the lane's solver options (KLU, device bypass, trapezoidal, 20 ps largest step) and one with the options as the lane first landed (Sparse, Gear, 5 ps); both must give the same bits and every eye within 2 mV |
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
| `design/` | one SPICE subcircuit a block, and the levels above them (`tx_lane.sp`, `clock_forward.sp`, `rx_lane.sp`, `lane.sp`) |
| `benches/` | ngspice decks for each block |
| `pam4lane/` | the transistor lane's deck and runs (`lane.py`) and its measurement code |
| `rtl/` | the logic in SystemVerilog and its register description in SystemRDL |
| `calibration/` | the C calibration library and its generated register header |
| `verification/` | the cocotb bench of the logic and the library around the model, and the trim bench around the transistor comparator |
| `model/` | the peak-distortion model of 16 lanes, its block runs, and the command bench of the model and of the lane |
| `scripts/` | generators of committed files |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, plots |
| `tests/` | pytest tests of the measurement code, the model and the library's bench |
