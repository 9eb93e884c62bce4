CI time attempt 3
=================

Row: ``ci_time`` (own requirement in ``signoff/pending``).

What was tried: shorter work at the ends of the sign-off run, with no change to any circuit, tolerance or row.

- The lane's two runs a corner split the 127 compared symbols 64 and 63 (49.5 and 49 simulated ns) in place of 70 and 57 (52.5 and 46 ns). A run stops 10 ns after its last compared symbol, so the padding to whole words costs no simulated time, and the longer run, which sets the bench's wall time, is 3 ns shorter.
- The cocotb cases after the power-up (the first case, whose calibration state the others load) run four side by side, each simulator in its own folder. The model bench at tt went from 6.1 to 4.7 minutes of wall time with the same figures (2,989 and 955 word clocks, 0.951431, 14.71 ps with the pulse run of attempt 1), and the logic bench's 17 cases passed in 2.3 minutes.
- The block-run budget of the model and lane benches counts circuit equations times Newton iterations instead of CPU seconds, after the CI run of 8e35ba4 lost every lane and model row to the CPU-second budget under load.

Result: the CI run of 6e54985 took 54.6 minutes on this machine and about 345 CPU minutes, with every row as before and SIGNOFF OPEN. On this machine the unchanged trim runs took 336 to 424 CPU s each, against 204 to 247 s in the CI run of 9dd5843 (37.5 minutes), so the machine accounts for most of the difference between the two runs. The sign-off tool starts its runs in the order of the rows, so the model benches and the logic bench start last, and their single-threaded cocotb cases set the end of the run. The trim runs (23 a run, fixed by the locked rows, 84 transistor decisions each at ``reltol=1e-4``) and the lane runs (two a corner, 2,600 devices, 3.8 to 3.9 Newton iterations a time point) leave no further cut that keeps the results.
