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
XM10/XM11       208 um2       8.3    4 uA        23 nA
XM7/XM8         98 um2        4.9    4 uA        13 nA
==============  ============  =====  ==========  ===============

The replica's cascode and its bias (XM11C, XNCB, XNRF) only move the replica's drain
voltage, which the long, saturated sinks turn into about 1 nA. The split of I1 and I2 in
the DAC adds about 0.003 to the ratio sigma.

Block run
---------

The block bench ``cmp_static`` holds the comparator node on either side of the inverter
threshold and reads the rising and the falling threshold from the held node's current, with
CTRL at 1.1 V, a stand-in for the bias line and the DAC at midscale. Thirty seeds at tt were
run on the schematic with::

    for seed in $(seq 1 30); do
      python3 tools/runblock.py benches/blocks/cmp_static.sp --corner tt --seed $seed \
        --folder build/blocks/cmp_static_seed$seed
    done

==============================  ===========================
Figure                          30 seeds, tt, schematic
==============================  ===========================
Release ratio, mean             0.2502
Release ratio, sigma            0.0111
Release ratio, range            0.2317 to 0.2816
Rising threshold, mean          2.051 uA
Rising threshold, sigma         42.8 nA
==============================  ===========================

The sigma of the rising threshold includes the absolute error of I1 + I2, which the trim
removes. The ratio sigma of 0.0111 corresponds to an offset sigma of about 30 nA, against the
26 nA that the table above predicts for the two pairs. Sinks of 20.8/20 um gave a sigma of
0.0071 in the same bench, but they made the sink gate line too slow for the FB hold.

The same cell before the sizes above (sinks at gm/ID 4 under small cascodes) gave a ratio
sigma of 0.025 in the eight samples of ``trim``, with one sample outside the window.

Whole circuit
-------------

``signoff sim signoff/narsen.toml trim --corner tt --samples 8`` runs the production trim on
the eight fixed mismatch samples at tt, with the release ratio from the slow current triangle
in the closed loop.

The eight samples at tt, on the schematic, in the CI run of revision 070e532 (which adds the
pull-down on CTRL, the replica catch and the start-up sequencer to the sizes above, and so draws
other mismatch values than earlier runs), gave:

======  ====  ===============  =============
Sample  Code  Trip after trim  Release ratio
======  ====  ===============  =============
1       13    119.875 mV       0.2357
2       11    120.125 mV       0.2399
3       12    120.875 mV       0.2512
4       13    122.625 mV       0.2478
5       12    121.125 mV       0.2533
6       11    119.375 mV       0.2560
7       12    121.625 mV       0.2439
8       11    121.875 mV       0.2667
======  ====  ===============  =============

Every sample lies inside the window of 0.21 to 0.29. The eight ratios have a mean of 0.249 and
a sigma of 0.010, and the same run gave 0.2549 without mismatch. The whole-circuit sigma rests
on eight samples only, which fix a sigma to about ±30 %. It is also taken at the trimmed code
(11 to 13), where both thresholds are about 12 % smaller than at midscale, so the same offset
moves the ratio more. An earlier ``signoff sim`` run of the same sizes, before the pull-down,
the catch and the sequencer were added, gave 0.2461 to 0.2822 (mean 0.263, sigma 0.011).
