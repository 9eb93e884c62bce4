Demux node range attempt 3
==========================

Rows: ``beyond_rail_mv`` of the demux bench (``node_range_demux``) and the over-stressed divider node.

What was run: ``signoff sim`` of ``benches/demux.sp`` at tt, ss and ff, and the main run of ``benches/demux_reset.sp`` at ss and ff, after the divider, the new reset retimer and the word gate were built without series nodes that can float at a rail. The divider master samples ck250 through a minimum transmission gate into a latch node held by a weak 0.42/1 um feedback inverter, and drives ``dv_m`` from a 1.26/0.64 um inverter. The slave passes NAND(``dv_m``, ``rq``) to ``dv_s`` through a 1.26/0.84 um transmission gate, with ``rq`` at the bottom of the NAND. The word gate is a NAND of ck270 and ph180 passed to ``wg_b`` by a 4/4 um transmission gate that ``dv_m`` opens, with three parallel PMOS pulling ``wg_b`` up. The retimer is a flop of transmission-gate latches on the ph180 rising edge.

Result: every node of the divider, the retimer and the word gate stays within 87 mV of the rails at tt, ss and ff (the highest are ``rs``, ``dv_m``, ``dv_mb`` and ``win_b``). The bench still reads ``beyond_rail_mv`` = 292.5 at tt, 228.9 at ss and 366.4 at ff. At tt 210 nodes are more than 0.1 V past a rail: 207 are the series and storage nodes of the clocked-inverter latches in the capture, retiming, earlier-symbol and word-register stages (``se*_p`` at 2.09 V, ``c2*_n`` at -0.25 V), and 3 are slicer ``xb`` nodes at 1.91 V. The study of attempt 2 shows that moving those 80 stages to dynamic transmission-gate latches would still leave storage nodes about 0.1 to 0.15 V past a rail, so each would also need a static hold.
