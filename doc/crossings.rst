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

Every block bench ran and printed its figures at every crossing. No block stopped working, so
no new row was needed.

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
     - 76.4
     - 69.4
     - 72.1
     - 74.8
     - 72.7
     - 72.6
   * - ``amp_loop`` margin at the amplifier input (deg)
     - 80.2
     - 62.8
     - 62.5
     - 81.1
     - 71.2
     - 70.9
   * - ``amp_loop`` amplifier crossover, follower at its lowest current (MHz)
     - 5.39
     - 3.32
     - 3.20
     - 5.64
     - 5.24
     - 3.83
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
     - 67.3
     - 74.9
     - 75.3
     - 66.5
     - 69.9
     - 71.8
   * - ``iref_startup`` settling (us)
     - 1.03
     - 1.05
     - 1.06
     - 1.03
     - 1.05
     - 1.02
   * - ``cmp_trip`` delay from a 200 mV step (ns)
     - 84
     - 86
     - 88
     - 82
     - 85
     - 85
   * - ``cmp_trip`` comparator node charge (fC)
     - 25.5
     - 26.5
     - 27.2
     - 24.4
     - 27.5
     - 27.5
   * - ``trim_dac`` I1 + I2 at code 16 (uA)
     - 2.046
     - 2.039
     - 2.035
     - 2.051
     - 2.042
     - 2.042
   * - ``trim_dac`` range (share of nominal)
     - 0.60 to 1.37
     - 0.60 to 1.38
     - 0.60 to 1.38
     - 0.60 to 1.37
     - 0.60 to 1.37
     - 0.60 to 1.37

Note that the amplifier's crossover with the follower at its lowest current is 5.2 to 5.6 MHz
at the cold and typical crossings and 3.2 to 3.8 MHz at the hot ones (4.5 MHz at tt itself),
below the plan's budget of 10 MHz at tt and 6 MHz at
ss_cold. The hold passes at every corner anyway (2.77 us at ff_hot is the smallest), so the
shortfall stands in ``signoff/pending`` as a budget miss and not as a failed row.

The ``cmp_trip`` figures were taken after a fix of its measures, which first compared against a
supply vector that the deck had not saved.
