Block benches at the crossings
==============================

You run each block bench under ``benches/blocks/`` once at the crossings of the ranges with
``make crossings``. The run is not part of CI. The figures below come from that run on the
schematic of each leaf (estimated wire loads, no extraction), with the code at midscale.

The crossings are:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - rppd and cap_cmim
   * - ss_cold_3v6
     - ss
     - 3.6 V
     - -20 C
     - wcs
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 105 C
     - bcs
   * - ss_hot
     - ss
     - 3.0 V
     - 105 C
     - bcs
   * - ff_cold
     - ff
     - 3.6 V
     - -20 C
     - wcs
   * - tt_res_wcs
     - tt
     - 3.3 V
     - 27 C
     - rppd wcs, cap_cmim bcs
   * - tt_res_bcs
     - tt
     - 3.3 V
     - 27 C
     - rppd bcs, cap_cmim wcs

Results
-------

Every block bench ran and printed its figures at every crossing, in the run of revision 40d82c7.
No block stopped working, so no new row was needed.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_hot
     - ff_cold
     - tt_res_wcs
     - tt_res_bcs
   * - ``amp_loop`` regulation margin (deg)
     - 95.2
     - 97.6
     - 98.9
     - 94.4
     - 93.8
     - 97.8
   * - ``amp_loop`` margin at the amplifier input (deg)
     - 75.8
     - 62.4
     - 62.3
     - 76.6
     - 67.7
     - 69.0
   * - ``amp_loop`` amplifier crossover, follower at its lowest current (MHz)
     - 4.66
     - 2.84
     - 2.74
     - 4.88
     - 4.52
     - 3.30
   * - ``iref_op`` IREF (uA)
     - 1.831
     - 2.188
     - 2.188
     - 1.831
     - 1.818
     - 2.222
   * - ``iref_op`` OTA output below its ceiling (V)
     - 0.86
     - 0.64
     - 0.75
     - 0.75
     - 0.76
     - 0.78
   * - ``iref_loop`` margin (deg)
     - 68.1
     - 75.4
     - 75.9
     - 67.4
     - 70.6
     - 72.5
   * - ``iref_startup`` settling (us)
     - 1.03
     - 1.05
     - 1.06
     - 1.03
     - 1.05
     - 1.02
   * - ``cmp_trip`` delay from a 3.33 uA step (ns)
     - 95
     - 104
     - 92
     - 107
     - 97
     - 97
   * - ``cmp_static`` rising threshold at midscale (uA)
     - 2.050
     - 2.051
     - 2.032
     - 2.065
     - 2.051
     - 2.051
   * - ``cmp_static`` release ratio
     - 0.251
     - 0.255
     - 0.254
     - 0.254
     - 0.253
     - 0.253
   * - ``trim_dac`` I1 + I2 at code 16 (uA)
     - 2.046
     - 2.039
     - 2.035
     - 2.051
     - 2.042
     - 2.042
   * - ``trim_dac`` range (share of nominal)
     - 0.60 to 1.37
     - 0.60 to 1.37
     - 0.60 to 1.38
     - 0.60 to 1.37
     - 0.60 to 1.37
     - 0.60 to 1.37

Note that the amplifier's crossover with the follower at its lowest current is 4.5 to 4.9 MHz
at the cold and typical crossings and 2.7 to 3.3 MHz at the hot ones, below the plan's budget
of 10 MHz at tt and 6 MHz at ss_cold. The hold at 120 Ohm passes at every corner anyway
(4.995 us, the whole run).

``cmp_trip`` also prints a charge, the current into TRIP integrated until the node crosses half
the supply. Since the clamp XFP takes the excess at rest, that integral holds the clamp's
current and no longer reads the node charge, so the table leaves it out. The ``model`` bench
measures the node charge against the loop's response instead.
