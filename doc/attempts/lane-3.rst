Lane attempt 3
==============

Rows: ``prbs_typical`` and every row that the lane bench feeds.

What was run: ``signoff run signoff/lane.toml`` in CI on a clean clone, with the pads on the kit's ESD diode models, KLU with device bypass and trapezoidal integration, the first word standing on ``tx_d16`` from the start, alignment by correlation, a 7 ns receive tail, the 326-device retimer, the resized driver and predriver and ``reset_retimer``. Each corner ran three lane runs of 38.5 simulated ns side by side.

Result: every lane row met at every corner: no bit error in 254 bits at tt, ss and ff, eyes of at least 173.6 mV and 0.672 UI at ss, and 5.09 pJ/bit at tt. The bench took 33.7, 27.1 and 45.1 CPU minutes at tt, ss and ff, and the whole CI run 24 minutes on eight cores. ``model_agreement_pct`` needs the model and stays pending.
