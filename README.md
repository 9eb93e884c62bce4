# moulin-four: PAM4 die-to-die data slice in SKY130

moulin-four is the data slice of a die-to-die PHY for an interposer, designed at transistor level in SKY130. Each lane sends single-ended PAM4 at 2 GBd (4 Gb/s) over a 3 mm interposer line to an unterminated receiver, with a forwarded 1 GHz differential clock. The transmitter is an N-over-N driver: three pull-up and three pull-down LVT NMOS segments from one VDDQ of 0.6 V make the levels 0, 1/3, 2/3 and VDDQ, with a poly resistor in every finger (at the pull-up sources and the pull-down drains) and a shared 18 ohm poly resistor to the pad, which hold the output resistance at 33 to 36 ohm in every level at tt and at most 49 ohm at ss. Two independent trims place the middle levels. The receiver samples the pad with twelve StrongARM slicers on four 500 MHz phases and hands 24 bits at 250 MHz to the logic.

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

## Results

Every figure below comes from schematic simulation in ngspice (no block is extracted yet) and names the run that made it. Trim and phase codes in the lane come from the lane bench's own searches, because the calibration logic and the C library do not exist yet: a DC sweep of both trim codes on the predriver, driver and pad, and a run of the receive clock path that measures the delay D from the clock pads to the slicer clocks at five codes.

### Lane

The whole transistor lane carries the 127 symbols of PRBS7 through the pads and the channel, beside two aggressor lanes with their own PRBS, at each corner of the specification. The figures are those of the CI run of `signoff run signoff/lane.toml` on a clean clone (bench `lane`, eight cores shared by the three corners).

| Lane figure | tt | ss | ff |
| --- | --- | --- | --- |
| Bit errors / bits compared | 0 / 254 | 0 / 254 | 0 / 254 |
| Eye height, lower / middle / upper (mV) | 195.7 / 193.1 / 192.7 | 179.7 / 174.3 / 174.4 | 191.5 / 186.6 / 182.2 |
| Eye width, worst of the three (UI) | 0.808 | 0.682 | 0.864 |
| Energy per bit (pJ) | 5.01 | 4.45 | 5.71 |
| Sampling offset from the middle eye's centre (ps) | -9.7 | +9.4 | -7.4 |
| Alignment (word position of the first compared symbol) | 4 | 3 | 7 |
| Trim codes (down, up) and levels 1, 2 (mV) | 16, 14: 199.3, 399.4 | 16, 15: 190.8, 381.0 | 16, 13: 209.8, 420.3 |
| Clock path delay D, code 0 to 127 (ps) | 2111 to 3449 | 2721 to 4424 | 1668 to 2734 |
| Phase code chosen | 86 | 61 | 100 |
| CPU time of the bench (min), of which lane runs | 28.8, 26.7 | 23.7, 21.8 | 38.6, 36.0 |
| Largest memory of a run (MB) | 2041 | 2039 | 2042 |
| Time points / Newton iterations of the longer lane run | 10,900 / 42,000 | 8,900 / 33,200 | 13,600 / 52,400 |

The CI run took 22 minutes on eight cores and 91 CPU minutes in all. Each corner runs a trim search (under a CPU minute), the phase run (under 2 CPU minutes, with KLU) and two lane runs side by side of 52.5 and 46 simulated ns with 15,025 equations. Every run but the last fills its words exactly, and each stops 10 ns after its last compared symbol, which covers the longest wait for a receive word (9.2 ns, seen at ss for a symbol that opens its word). Two runs instead of three took the ff corner from 45 to 39 CPU minutes, under the aim of 40.

![Eye at tt](doc/eye_tt.png) ![Eye at ss](doc/eye_ss.png)

The phase search picks the code whose D is nearest a whole number of UI, which puts the slicer clock on the forwarded clock's pad crossing. The quadrature launch places that crossing at the centre of the data eye, and the lane measures the slicer clock within 9.7 ps of the middle eye's centre at every corner (0.02 UI), so the search applies no correction.

A short run proves no low error rate. The lane compares 254 bits at each corner, and ngspice's devices add no noise in a transient.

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
- Python 3.11 with numpy, pytest and matplotlib (`requirements.txt`).

## Use

Set up and run the lane at the typical corner:

```
python3 -m pip install -r requirements.txt && make lane
```

Set up and pass the tests, which is what CI runs through `.ci/run`:

```
python3 -m pip install -r requirements.txt && make test
```

`make lane` runs the lane bench at tt through the sign-off tool, whose budget is 60 minutes a corner so that a two-core machine, where two corners share the cores, can finish it; `make lane-ss` and `make lane-ff` run the other corners. `make lane-long` runs the same bench at tt outside the tool.

`make test` runs the measurement tests, then `signoff run signoff/lane.toml`, then prints `signoff/pending`. Other targets:

| Target | What it runs |
| --- | --- |
| `make blocks` | every block bench at tt |
| `make lane-options` | a 30-symbol lane run with the lane's solver options (KLU, device bypass, trapezoidal, 20 ps largest step) and one with the options as the lane first landed (Sparse, Gear, 5 ps); both must give the same bits and every eye within 2 mV |
| `make drift` | the clock path delay at codes 0, 64 and 127 at -40, 27 and 125 C, at each process corner |
| `make channel`, `make delay`, `make demux-margins` | the runs that answer the first design review |

## Layout

| Path | Contents |
| --- | --- |
| `design/` | one SPICE subcircuit a block, and the levels above them (`tx_lane.sp`, `clock_forward.sp`, `rx_lane.sp`, `lane.sp`) |
| `benches/` | ngspice decks for each block |
| `pam4lane/` | the lane bench (`lane.py`) and its measurement code |
| `scripts/` | generators of committed files |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, plots |
| `tests/` | pytest tests of the measurement code |
