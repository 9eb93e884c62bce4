# moulin-four: PAM4 die-to-die data slice in SKY130

moulin-four is the data slice of a die-to-die PHY for an interposer, designed at transistor level in SKY130. Each lane sends single-ended PAM4 at 2 GBd (4 Gb/s) over a 3 mm interposer line to an unterminated receiver, with a forwarded 1 GHz differential clock. The transmitter is an N-over-N driver: three pull-up and three pull-down LVT NMOS segments from one VDDQ of 0.6 V make the levels 0, 1/3, 2/3 and VDDQ with a constant output impedance of about 50 ohm. Two independent trims place the middle levels. The receiver samples the pad with twelve StrongARM slicers on four 500 MHz phases and hands 24 bits at 250 MHz to the logic.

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
```

## Results

Every figure below comes from schematic simulation in ngspice (no block is extracted yet) and names the run that made it. Trim and phase codes in the lane come from the lane bench's own searches, because the calibration logic and the C library do not exist yet. The phase search takes the data eye's centre to sit on the forwarded clock's pad crossing, which the quadrature launch intends but no run has measured yet.

The whole transistor lane has not finished a run yet. Each of its runs needs more than 85 CPU minutes, and the bench's budget stops it (see `doc/attempts/`), so the lane rows stand in `signoff/pending`. The searches that precede it do finish:

| Lane bench step | tt | ss | ff |
| --- | --- | --- | --- |
| Trim codes (down, up), levels 1 and 2 | 11, 11: 199.7, 399.9 mV | | |
| Clock path delay, code 0 to 127 (ps) | 2065 to 3401 | 2665 to 4368 | 1633 to 2699 |
| Phase code chosen | 43 | 26 | 46 |

Block figures, each from its own bench in `benches/` (`signoff sim signoff/lane.toml BENCH --corner C`):

| Block | Figure | tt | ss | ff |
| --- | --- | --- | --- | --- |
| driver | levels at mid code (mV) | 0, 187, 413, 600 | 0, 184, 382, 570 | 0, 187, 451, 630 |
| driver | level-mismatch ratio, mid code / trimmed | 0.83 / 0.998 | 0.93 / 0.978 | 0.68 / 0.991 |
| driver | output resistance, levels 0 to 3 (ohm) | 44, 59, 63, 59 | 68, 82, 89, 99 | 32, 45, 49, 37 |
| driver | pad 10-90% rise / fall into the line and receiver (ps) | 230 / 214 | 347 / 314 | 172 / 165 |
| pad | capacitance at 0.3 V (fF) | 200 | 209 | 192 |
| channel | loss at 1 GHz, 50 ohm ports (dB) | 2.01 | | |
| channel | pulse against inverse FFT of S21 (% of peak) | 0.12 | | |
| retimer | every symbol clear of its mux window guard | yes | yes | yes |
| mux4 | phase to output delay (ps) | 213 | 276 | 172 |
| delay_line | range (ps), largest step (ps) | 1334, 18.5 | 1699, 21.6 | 1060, 15.6 |
| delay_step | divider edges counted / expected, runt pulses | 282 / 282, 0 | 282 / 282, 0 | 282 / 282, 0 |
| strongarm | decision with 5 mV in, worst common mode (ps) | 419 | 496 | 337 |
| rx_ladder | worst tap error at the sampling edges (mV) | 1.1 | 1.3 | 0.9 |
| demux | setup / hold margin of the capture (ps) | 582 / 1251 | 489 / 1313 | 690 / 1201 |
| demux | pattern errors of 144 bits | 0 | 0 | 3 |

The three demux errors at ff are slicer decisions 5 mV above the high threshold, caused by kickback on the pad (see `doc/failures.rst`).

Definitions used by the lane bench:

- Eye height is the smallest vertical opening of each eye at its centre time over every symbol compared: the lowest sample of the symbols above the eye less the highest sample of the symbols below it.
- Eye width is the horizontal opening at the eye's slicer threshold: the longest run of sampling phases in which every symbol above the eye stays above the threshold and every symbol below stays under it. Its centre time is the middle of that run.
- Energy per bit is the energy drawn from the lane's VDD and VDDQ (transmitter, forwarded clock and receiver with its clock path) over the 127 compared symbols, divided by 254. The bench's phase generator, data sources and aggressors are not counted.
- The sampling offset is the mean phase of the slicer clock edges against the centre of the middle eye, positive when late. The StrongARM's aperture is not added.

A short run proves no low error rate. The lane compares 254 bits at each corner, and ngspice's devices add no noise in a transient.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item stands in `signoff/pending`.
- ngspice 45 and the SKY130 PDK under `$PDK_ROOT`.
- Python 3.11 with numpy and pytest (`requirements.txt`), and matplotlib for the plots.

## Use

Set up and run the lane at the typical corner:

```
python3 -m pip install -r requirements.txt && make lane
```

Set up and pass the tests, which is what CI runs through `.ci/run`:

```
python3 -m pip install -r requirements.txt && make test
```

`make lane` runs the lane bench through the sign-off tool, whose 30-minute budget stops the transistor lane today. `make lane-long` runs the same bench at tt with no budget, which takes several CPU hours.

`make test` runs the measurement tests, then `signoff run signoff/lane.toml`, then prints `signoff/pending`. Other targets: `make blocks` runs every block bench at tt, `make channel`, `make delay` and `make demux-margins` repeat the runs that answer the design review, and `make lane-ss` and `make lane-ff` run the lane at the other corners.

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
