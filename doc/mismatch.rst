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

The eight samples at tt, on the schematic, gave:

======  ====  ===============  =============
Sample  Code  Trip after trim  Release ratio
======  ====  ===============  =============
1       11    122.625 mV       0.2608
2       11    121.375 mV       0.2679
3       11    119.625 mV       0.2684
4       11    121.375 mV       0.2822
5       11    119.875 mV       0.2528
6       12    122.375 mV       0.2461
7       11    119.625 mV       0.2685
8       12    121.875 mV       0.2570
======  ====  ===============  =============

Every sample lies inside the window of 0.21 to 0.29. The eight ratios have a mean of 0.263 and
a sigma of 0.011, and the same run gave 0.2548 without mismatch. The whole-circuit sigma rests
on eight samples only, which fix a sigma to about ±30 %. It is also taken at the trimmed code
(11 or 12), where both thresholds are about 12 % smaller than at midscale, so the same offset
moves the ratio more.
