CI time attempt 1
=================

Row: ``ci_time`` (own requirement in ``signoff/pending``): ``.ci/run`` on a clean clone within 30 minutes on eight cores.

What was tried: a looser truncation tolerance in the lane runs, which take the most CPU after the trim bench. ``trtol=20`` was added to the lane's options (KLU, device bypass, trapezoidal integration, 20 ps largest step) and checked on 30 compared symbols against the options as committed.

- At tt (codes 82, 16 and 14) the run took 18,462 Newton iterations in 4,540 time points against 25,428 in 6,624. The bits were the same, the eyes moved by 0.34 mV at most and the sampling offset by 2.8 ps. ``make lane-options`` with ``trtol=20`` against the options as the lane first landed (Sparse, Gear, 5 ps) gave the same 60 bits, eyes within 0.28 mV, and a slicer input 5.03 mV apart at its worst instant (0.80 mV rms), in 483 CPU s against 1712.
- At ff (codes 36, 16 and 13) the run took 22,826 iterations in 5,496 time points against 31,850 in 8,261, but the middle eye moved by 2.6 mV (192.8 to 195.4 mV), the upper by 1.6 mV and the sampling offset by 3.6 ps. That is past the 2 mV within which a solver option is taken to change no result.

Result: not kept. The CI run of 1c50cf0, with ``trtol=20`` in the lane and in the model's pulse run, took 41.5 minutes on this machine, on which the unchanged trim runs took 297 to 366 CPU s against 204 to 247 s in the CI run of 9dd5843. The lane's two runs a corner took 25.3, 20.6 and 33.5 CPU minutes at tt, ss and ff.
