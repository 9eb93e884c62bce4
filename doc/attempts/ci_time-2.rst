CI time attempt 2
=================

Row: ``ci_time`` (own requirement in ``signoff/pending``).

What was tried: looser tolerances in the trim session, whose 23 runs take the most CPU of the sign-off run (84 comparator decisions a run, each about 225 time points at about 4.9 Newton iterations a point, three quarters of the analysis in device evaluation). Each variant ran the trim command on the schematic at tt, ss and ff beside the session as committed (``reltol=1e-4``, default ``trtol``), seven runs side by side.

- ``reltol=3e-4``: 79,416 iterations against 106,639 at tt, and 274, 252 and 297 CPU s against 350, 337 and 369 s at tt, ss and ff. The codes at tt were the same, with the held differences within 0.01 mV, but trim_down came out 15 against 17 at ss and 15 against 16 at ff.
- ``trtol=20``: 81,504 iterations at tt, and 279, 213 and 246 CPU s at tt, ss and ff, the same codes at tt, but trim_down 18 against 17 at ss and 17 against 16 at ff.
- ``method=gear`` ran slower than trapezoidal integration and was stopped.

Result: not kept. The flip codes rest on held differences under 1 mV, and both tolerances move them (see the design failures). The session stays at ``reltol=1e-4`` and the default ``trtol``.
