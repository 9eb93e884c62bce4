Lane attempt 1
==============

Rows: ``prbs_typical`` and every row that the lane bench feeds.

What was run: ``signoff sim signoff/lane.toml lane --corner tt`` with the first cuts of every block, a 12-section channel and a demux of 970 transistors, in three side-by-side ngspice runs of 53.5 ns each (framing word, 4 lead symbols, 42 or 43 compared symbols, 4 tail symbols). The trim search (37 s) and the phase run (180 s) finished: codes 11 and 11 put levels 1 and 2 at 199.7 and 399.9 mV, and the clock path delay ran from 2065 ps at code 0 to 3401 ps at code 127, giving phase code 43.

Result: the bench's 30-minute budget stopped the three lane runs after about 22 CPU minutes each. No lane figure was measured.

What followed: a profile of 2 ns of the phase deck showed about one Newton iteration per picosecond and about 10 us per transistor per iteration, and the channel and the pad diodes as the largest extra costs. The channel went to 6 sections with slower skin branches, the demux to 433 transistors, the aggressor pads to bench capacitors, and the lane deck to Gear integration.
