Lane attempt 2
==============

Rows: ``prbs_typical`` and every row that the lane bench feeds.

What was run: ``signoff run signoff/lane.toml`` with the 6-section channel, the 433-transistor demux and Gear integration, at tt, ss and ff side by side, each corner as three ngspice runs of 53.5 ns (nine runs on eight cores, about 2 GB each). The trim searches and phase runs finished: phase codes 43 (tt), 26 (ss) and 46 (ff), with the clock path delay from 2065 to 3401 ps at tt, 2665 to 4368 ps at ss and 1633 to 2699 ps at ff.

Result: the bench's 100-minute budget stopped all nine lane runs after 84 to 86 CPU minutes each, none finished. No lane figure was measured at any corner.

What it shows: the lane of about 2,600 transistors costs more than 1.6 CPU minutes a simulated ns, against the plan's budget of about a CPU second a bit, so one corner needs more than 255 CPU minutes. The bench's budget is now 30 minutes, the aim of a whole CI run, and the lane rows stand in the pending list. Ways to close the gap, none tried yet: fewer transistors in the retimer (558) and the clock replicas' predrivers (two of 204), a pad model that does not double the Newton iterations, fewer simulated ns per run (the start-up, framing word and receive latency take 25 of the 53.5 ns), and a cheaper phase search.
