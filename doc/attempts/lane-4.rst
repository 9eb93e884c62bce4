Lane attempt 4
==============

Rows: ``prbs_typical``, every row that the lane bench feeds, and the lane's CPU aim of 40 minutes a corner.

What was run: ``signoff run signoff/lane.toml`` in CI on a clean clone, with the driver's finger resistors, the reworked mux4, encoder, slicer, clock receiver and demux, two lane runs a corner (52.5 and 46 simulated ns, every run but the last filling its words exactly, each stopping 10 ns after its last compared symbol) and KLU in the phase run.

Result: no bit error in 254 bits at tt, ss and ff, eyes of at least 174.3 mV and 0.682 UI at ss, and 5.01 pJ/bit at tt. The bench took 28.8, 23.7 and 38.6 CPU minutes at tt, ss and ff, and the whole CI run 22 minutes on eight cores. ``model_agreement_pct`` needs the model and stays pending.
