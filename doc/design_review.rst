Design review findings
======================

Not yet written as a full table; see the closing note of the Release 1 spine work.
R1, R2 are covered by tests in ``tests/test_mna.py`` and ``tests/test_pi.py``; R6 by the pF fault
entry in ``signoff/nets.toml``; R12 by ``tests/test_points.py``. The others wait for their parts,
which stand in ``signoff/pending``.
