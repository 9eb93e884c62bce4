Demux node range attempt 1
==========================

Rows: ``beyond_rail_mv`` of the demux bench (``node_range_demux``) and the over-stressed divider node.

What was run: ``signoff sim`` of ``benches/demux.sp`` at tt, ss and ff. The divider master node ``dv_m`` got a weak keeper (a 0.42/0.42 um inverter and a 0.42/1 um feedback pair), and moved to the bottom of the word gate's NMOS stack. The bench's four phases started in the state the IQ divider holds in reset (ph0 and ph90 low, ph180 and ph270 high) instead of all low, and the bench's reset driver took the IQ divider's reset pin and the 8 fF wire of the lane as its load.

Result: ``dv_m`` stayed within 1.87 V and -0.06 V at tt (2.24 V before). The bench still read ``beyond_rail_mv`` = 306.7 at tt and 359.9 at ff, set by the series nodes of the clocked inverters: ``dv_sp`` at 2.11 V, ``se*_p`` and ``sc*_p`` near 2.09 V and ``c2*_n`` near -0.25 V at tt, and by the slicers' ``x`` nodes at -0.28 V. With the NMOS half of the keeper, the master could not write a high at ff (1.89 V, -40 C): ``dv_m`` stalled at 0.87 V against the keeper and the bench gave 54 pattern errors, so that half was taken out.
