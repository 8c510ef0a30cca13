Mismatch of the release ratio
=============================

The release ratio is I1/(I1 + I2) plus the offset of the sink pair (XM10/XM11) and of the
sense pair (XM7/XM8), referred to the threshold. After trim it reads 0.25 + 0.375 Ioff with
Ioff in uA, so the window of 0.21 to 0.29 allows about ±107 nA. The target is a ratio sigma of
at most 0.013 (Ioff sigma about 35 nA), so that eight samples fall inside the window with room.

The sizes follow from the kit's threshold mismatch (about 7 mV·um over sqrt(WL) for the
sg13_hv nMOS and 4.5 mV·um for the pMOS) and the current error gm/ID times the threshold error.
Each side of a pair is two instances, each with its own draw.

==============  ============  =====  ==========  ===============
Pair            Area a side   gm/ID  Current     Ioff sigma
==============  ============  =====  ==========  ===============
XM10/XM11       749 um2       11.8   4 uA        17 nA
XM7/XM8         98 um2        4.9    4 uA        13 nA
==============  ============  =====  ==========  ===============

The replica's cascode and its bias (XM11C, XNCB, XNRF) only move the replica's drain
voltage, which the long, saturated sinks turn into about 1 nA. The split of I1 and I2 in
the DAC adds about 0.003 to the ratio sigma.

Block run
---------

The block bench ``cmp_static`` holds the comparator node 50 mV above and 0.2 V below the
decision stage's threshold and reads the rising and the falling threshold from the held node's
current, with CTRL at 1.1 V, a stand-in for the bias line and the DAC at midscale. Thirty seeds
at tt were run on the schematic of revision 40d82c7 with::

    for seed in $(seq 1 30); do
      python3 tools/runblock.py benches/blocks/cmp_static.sp --corner tt --seed $seed \
        --folder build/blocks/cmp_static_seed$seed
    done

==============================  ===========================
Figure                          30 seeds, tt, schematic
==============================  ===========================
Release ratio, mean             0.2491
Release ratio, sigma            0.0087
Release ratio, range            0.2356 to 0.2735
Rising threshold, mean          2.048 uA
Rising threshold, sigma         38.4 nA
==============================  ===========================

The sigma of the rising threshold includes the absolute error of I1 + I2, which the trim
removes. The ratio sigma of 0.0087 corresponds to an offset sigma of about 23 nA, against the
21 nA that the table above predicts for the two pairs. With sinks of 10.4/10 um (208 um2 a
side) the same bench gave 0.2479, 0.0111 and 0.2291 to 0.2789 on revision 73218e9, and before
the clamped decision stage 0.2502, 0.0111 and 0.2317 to 0.2816. Sinks of 20.8/20 um gave a
sigma of 0.0071 in the same bench, but they made the sink gate line too slow for the FB hold.

The same cell before the sizes above (sinks at gm/ID 4 under small cascodes) gave a ratio
sigma of 0.025 in the eight samples of ``trim``, with one sample outside the window.

Whole circuit
-------------

``signoff sim signoff/narsen.toml trim --corner tt --samples 8`` runs the production trim on
the eight fixed mismatch samples at tt, with the release ratio from the slow current triangle
in the closed loop.

The eight samples at tt in the CI run of revision 40d82c7, with the comparator and the DAC
extracted and the comparator's clamped decision stage, gave:

======  ====  ===============  =============
Sample  Code  Trip after trim  Release ratio
======  ====  ===============  =============
1       13    124.321 mV       0.2448
2       14    126.191 mV       0.2351
3       12    123.195 mV       0.2508
4       13    124.854 mV       0.2466
5       12    123.685 mV       0.2594
6       14    126.719 mV       0.2377
7       14    126.199 mV       0.2483
8       13    126.094 mV       0.2628
======  ====  ===============  =============

Every sample lies inside the window of 0.21 to 0.29. The eight ratios have a mean of 0.2482 and
a sigma of 0.0096, and the same run gave 0.2516 without mismatch. The whole-circuit sigma rests
on eight samples only, which fix a sigma to about ±30 %. It is also taken at the trimmed code
(12 to 14), where both thresholds are 5 to 10 % smaller than at midscale, so the same offset
moves the ratio more. The schematic run of revision 070e532, with the plain inverter, gave
0.2357 to 0.2667 (mean 0.249, sigma 0.010).

Idle at ff_hot
--------------

``signoff sim signoff/narsen.toml idle_trip --samples 6`` trims six fixed mismatch samples of
ff_hot at 27 C and 3.3 V, each by the production rule, and searches the step trip at idle
(1 MOhm beside the divider, 4.7 nF) with the code held and OVP watched for 6 us (row
``step_trip_idle_mc``). In the CI run of revision 40d82c7 they read 113.1, 115.0, 111.5, 113.1,
112.0 and 112.4 mV with codes 13, 14, 12, 13, 12 and 13, against 108 to 132 mV. Each sample's
idle regulation is judged against its own rail at 120 Ohm, because the amplifier's and the
divider's offsets move the rail by up to about 16 mV. The same bench outside CI, with
``--corner tt`` and ``--corner ss_cold`` on revision 40d82c7, read 110.7 to 114.0 mV and 110.8
to 113.0 mV on six samples each.
