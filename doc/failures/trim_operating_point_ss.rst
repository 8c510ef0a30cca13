Trim's operating point lost at ss, 27 C and 3.3 V
=================================================

The first CI run after the soft start learned to wait for the supply (revision db55580)
stopped the ``trim`` and ``ctrl_range`` benches at ss_cold on their first midscale step, at
the trim's condition of 27 C and 3.3 V on the slow process: "operating point out of
regulation: rail 0.227 V". Every deck bench at the three corners started in regulation in the
same run.

Cause
-----

At that condition ngspice's DC operating point no longer converges: dynamic and true gmin
stepping and source stepping all fail, and ngspice falls back to a transient operating point
that ends with the soft start still rising through 0.25 V, OVPHOLD high and the rail at 0.23 V.
That is a moment of a start-up, not a DC state (SAT was low, so the soft start's new pull-down
was off and SS was still charging). The sequencer before this change converged at this
condition: the trim's runs at ss_cold passed in ``signoff run`` of the same circuit without it.
Which of the new parts (the pull-down on SS through XWS, XWH and XWI while SAT and OVPHOLD are
high, or the fast ramp) the solver does not get past was not isolated. A supply ramp reaches
regulation in every start-up bench and case. The step runs of the trim carried no ``.nodeset``,
whereas the model's response runs, at the same condition, had one and came up in regulation.

Fix
---

Every whole-circuit step run of the trim, the model and ``ctrl_range`` carried
``.nodeset v(rail)=1.2 v(sense)=1.2`` (``spice.REGULATION_NODESET``), which led the solver to
the regulating state: the same deck then converged with the rail at 1.19998 V and SS at 3.3 V.
That nodeset has since grown into ``benches/nodeset.spice``
(``operating_point_decision_stage.rst``).
The trim still refuses a run that does not start in regulation (``check_regulation``). The
operating point without a nodeset stays listed under ``operating_point_margin`` in
``signoff/pending``.
