Operating point lost to the start-up sequencer
==============================================

With the start-up sequencer in place, the decks that start from the DC operating point failed at
some corners and in some mismatch samples. Newton, dynamic and true gmin stepping and source
stepping all gave up, and ngspice's transient operating point left the soft start half way (SS
near 0.5 V and the rail near 1.05 V) or the rail at 0 V. A ``.nodeset`` on the latch nodes did
not help.

Cause
-----

HOLD waited for HEAD, the check that the dummy I2 leg has headroom. The copy of XM9 in that leg
has its gate at VSS and its body at VDD, so it conducts only once SD is well above ground. In
gmin stepping SD stays low until the shunt conductance is small, so the check, and with it the
follower gate, the clamp and the soft start, changes at the step in which the regulation loop
closes. Runs of the operating point alone with a fixed ``gshunt`` at tt show it: every run from
3e-8 S up converged, every run from 2.4e-8 S down fell back to the transient, and between the two
the node below the copy of XM9 rose from 0.3 V to 1.3 V while the rail was still at 1.7 V.

The latch of the old OVP hold (RAMP opened its pull-up, and a weak pMOS tied SS to VDD once
OVPHOLD fell) was not the cause on its own. A plain inverter in its place still failed at tt and
ss_cold and in four of eight samples at tt. A diode clamp on SS and a tie of SS to VDD did not
help either.

The table lists the probes. Each ran the operating point alone on the ``hold`` circuit (120 Ohm)
and on the ``idle`` circuit (1 MOhm and 47 nF), at tt, ss_cold and ff_hot and in the first eight
samples at tt, from the schematic. The last two rows add the samples named.

.. list-table::
   :header-rows: 1

   * - Sequencer
     - Runs that fell back to the transient
   * - Latch replaced by an inverter
     - 12 of 22
   * - Latch replaced by an inverter, SS tied to VDD
     - 5 of 11 (120 Ohm only)
   * - Latch replaced by an inverter, four diodes on SS
     - 11 of 22
   * - HOLD tied to VSS
     - 0 of 11 (120 Ohm only)
   * - HOLD from ALIVE alone
     - 0 of 11 (120 Ohm only)
   * - HOLD from HEAD alone
     - 8 of 11 (120 Ohm only)
   * - Leg without the copy of XM9
     - 0 of 52 (samples 1 to 20)
   * - Copy of XM9 with its body on its source
     - 3 of 44 (samples 1 to 16)

The leg without the copy of XM9 cannot be used. On the 1 ms supply ramp of ``startup_slow`` it
let the hold go at 1.06 V of supply at tt, and OVP rose twice before the rail came up.

Fix
---

HOLD now waits for ALIVE alone, so the follower gate, the clamp and the soft start are released as
soon as the reference loop runs. The leg's check acts on the OVP hold instead, which is a static
NAND of the SS detector and HEAD with no latch and no tie on SS. OVPHOLD only reaches the output
inverters of the comparator, which rest in the same state on either side of the hold, so a late
change of HEAD no longer moves the core. With no latch to cut it, the gate carries a crossover
current while SS passes its trip, so its pull-up on SS is weak (1 um by 4 um). A DC sweep of SS on
the sequencer alone, with PBIAS 1 V below VDD, puts the trip at 1.58, 1.64 and 1.49 V and the peak
current at 5.4, 2.4 and 8.9 uA (tt, ss_cold, ff_hot).

With this sequencer every operating point of the probe converged by gmin stepping, at the three
corners and in samples 1 to 20 at tt, for both loads (52 runs). The decks ``loop``, ``hold``,
``idle`` and ``overshoot`` then ran at the three corners and in eight samples at each corner, 108
runs, none of them with a transient operating point. The start-up rows keep their figures, because
OVP stays held until the leg has headroom.

The margin is not large outside the corners. At tt and -20 C the probe of the idle circuit still
fell back to the transient, with the rail at 0.63 V, while the 120 Ohm circuit converged, and the
weaker SS pull-up alone (without the load on NHEAD that came later) lost the operating point of one
trim deck at that temperature.

If you change the sequencer, run the decks that start from the operating point (``loop``,
``hold``, ``idle``, ``overshoot``, ``ctrl_range``, ``trim``) with their samples, and search each
run log for "Transient op". Keep every signal that the core sees a static function of the bias,
and put any check that turns on late in gmin stepping behind OVPHOLD.
