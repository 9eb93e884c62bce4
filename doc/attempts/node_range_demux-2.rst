Demux node range attempt 2
==========================

Rows: ``beyond_rail_mv`` of the demux bench (``node_range_demux``).

What was run: a scratch deck at tt with the demux's clock tree (kit inverters of 8/4 um into 4/2 um and 8/4 um buffers, 80 fF on ck90 and ck270) and one master-slave flop of each latch style, fed a 2.9 ns data pulse every 6.2 ns, 30 ns of transient, extremes taken after 3 ns.

Result, highest and lowest node of each style:

- Clocked inverters as in the demux (data device at the rail, 0.84/0.84 um P, 0.42/0.42 um N): series nodes 2.12 to 2.20 V and -0.31 to -0.37 V, storage nodes 1.97 to 2.01 V and -0.11 V. Four other sizings (all 0.42 um, clock devices 0.42 um, data devices 1.68/0.84 um, all 0.84 um) moved the series nodes by less than 50 mV. Clock devices of equal width brought the storage node to 1.89 V.
- Clocked inverters with the clock device at the rail: series nodes 2.39 V and -0.66 V, storage nodes 2.42 V and -0.67 V.
- Inverter and transmission gate, dynamic: storage node 1.89 V and -0.15 V, the inverter outputs 1.90 to 1.94 V.
- Static transmission-gate latch with a clocked feedback gate: storage node 1.84 V and -0.05 V, latch output 1.88 V, but the feedback inverter's output 1.98 V.
- Clock buffers of 3/1.5 um instead of 8/4 um, for slower clock edges: the dynamic storage node reached -0.105 V, the clocked inverters' series nodes stayed at 2.15 V.

No style kept every node within 0.1 V of the rails in this deck. The series nodes of the clocked inverters are the largest part of the excursion and do not respond to sizing.
