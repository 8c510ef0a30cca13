Wide lines at 30 degrees passed the spacing check
=================================================

A trial pair of 0.5 um Metal2 lines at 30 degrees, 0.2 um apart over 10 um, gave no M2.e
violation, while the same pair at 45 degrees and every Manhattan pair were found.

Cause
-----

The script first kept the drawn edges that coincide with an edge of the wide part, found by
sizing the layer down and up by half the rule's width. At an angle other than 0, 45 or 90
degrees the sized edges are rounded to the 1 nm grid and come back a database unit off the
drawn ones, so no drawn edge matched and the line had no wide edge at all.

Fix
---

The script now checks from the edges of the wide part itself. Those lie within a database unit
of the drawn edges, and the edges where the wide part ends inside a shape face metal of their
own, so they add no marker. The cases ``m2_slant_fail`` and ``m2_slant_pass`` keep the 30 degree
pair in the tests. If you select edges by matching them after a sizing, expect the match to fail
on lines at odd angles.
