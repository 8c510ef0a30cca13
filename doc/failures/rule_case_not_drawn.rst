Rule case missing from the drawn set
====================================

The first run of ``tests/cases/rule_cases.py`` wrote 49 GDS files, six fewer than the cases in
the file. The first case of each group (``lu_near``, ``m1_fail``, ``m2_fail``, ``m3_10um_fail``,
``tm2_fail`` and ``no_layers``) was missing.

Cause
-----

A case is drawn only when its function carries the ``@case`` decorator, which enters it in
``CASES``. The first function of each group sits under a group label and had been left without
the decorator. Nothing else refers to the function, so it was silently left out.

Fix
---

Put ``@case`` on every case function, or enter a generated case in ``CASES`` by name. The test
``test_every_drawn_case_is_expected`` compares the drawn files with the table of expected counts
in ``tests/test_rules.py``, so a case that you list there but do not register now fails a test.
