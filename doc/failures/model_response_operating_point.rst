Loop response taken out of regulation
=====================================

The first model bench at ss_cold stopped in the set at -20 C and 3.3 V: the comparator block
did not trip even with a peak 1.4 times its threshold. The loop response that shaped its input
was wrong. The rail started at 0.4 mV instead of 1.2 V, CTRL at 0.79 V, and the follower's
current fell for the whole 4 us of the run (the sensed current per volt reached four times
1/R1), because the circuit was still starting up.

Cause
-----

On the slow process at -20 C and 3.3 V the whole circuit's DC operating point settles with the
start-up hold on and the rail at 0 V, the same family of solutions as in "Operating point lost
to the start-up sequencer". The trim's step runs reject such a start in ``check_regulation``,
but the response run had no such check, so a start-up transient went into the model as a loop
response.

Fix
---

The response deck carries ``.nodeset v(rail)=1.2 v(sense)=1.2``, which leads the operating point
to regulation (the rail then starts at 1.200 V and is at 1.181 V 1 us after the step, as in the
run at 3.0 V), and ``blocks.shape_from`` refuses a run whose rail starts more
than 50 mV from 1.2 V. The same circuit's operating point without the nodeset at this condition
is not covered by any row.
