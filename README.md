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

Every figure below comes from schematic simulation in ngspice (no block is extracted yet) and names the run that made it. Trim and phase codes in the lane come from the lane bench's own searches, because the calibration logic and the C library do not exist yet.

| Figure | tt | ss | ff | Limit | Run |
| --- | --- | --- | --- | --- | --- |
| Bit errors, one PRBS7 period (254 bits) | | | | 0 | `make lane`, lane bench |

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
