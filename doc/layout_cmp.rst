Comparator layout
=================

The comparator ``narsen_cmp`` is drawn by one KLayout Python script, ``layout/narsen_cmp.py``,
from the kit's PCells ``nmosHV``, ``pmosHV``, ``ptap1`` and ``ntap1``. Every device is a single
finger of the schematic's size, and every wire is an explicit stub, track or spine of the
script. The block is 97.8 um wide and 91.6 um high, 8958 um2 as LVS measures it in the
sign-off run of revision 40d82c7.

Floorplan
---------

The devices sit in four rows. Each row has its source and drain columns on one side and its
gate contacts on the other, and each side faces a routing channel.

.. list-table::
   :header-rows: 1

   * - Row, from the bottom
     - Devices
     - Sources and drains
     - Gates
   * - Matched nMOS
     - XM10A/B, XM11A/B and two dummies, 31.2/12 um
     - up, channel 1
     - down, channel 0
   * - Other nMOS
     - XM11C, decision stage (XIND, XIN1), hold nMOS XHN, Schmitt trigger nMOS (XIN2A/B/F),
       driver nMOS (XIN3, XIN4), XNCB, XMK, XNRF, XNB, XNS
     - up, channel 2
     - down, channel 1
   * - Other pMOS
     - XM8C, clamp XFP, hold pMOS XHP, decision stage (XIP1, XPS), Schmitt trigger pMOS
       (XIP2A/B/F), driver pMOS (XIP3, XIP4), XM9, XMS, XM9D, XDD, XPB1, XPB2, XPR1
     - down, channel 2
     - up, channel 3
   * - Matched pMOS
     - XM7A/B, XM8A/B and two dummies, 7/7 um
     - up, channel 4
     - down, channel 3

A terminal reaches its channel through Via1, a vertical Metal2 stub and Via2 onto a horizontal
Metal3 track, one track for each net in each channel. Nets that appear in more than one
channel, and every port, are joined by a vertical Metal2 spine beside the rows, on the left
for the comparator node and the logic, on the right for the bias lines (NGATE, NCAS, NREF,
PCAS, D2 and PBIAS). Stubs from the two rows of one channel may cross, so the order of tracks,
the orientation of each device and the extra gaps before XHN, XIN2F, XIP1 and XIP2A are
chosen to keep them apart. Stubs of one net that meet on a track share one x, as those of
XIN2F and XIP4 on VDD do (see "Stubs from two rows in one channel").

The comparator node TRIP has its spine nearest to the rows with a free slot beside it. Its
tracks lie between bias nets (NCAS and PCAS in channel 2, NCAS in channel 1, PCAS and VSS in
channel 3), never beside FLAG (see "Comparator node beside the inverter output").

Decision node FLAG
------------------

The stage that drives FLAG is limited to 0.5 uA by the PBIAS unit XPS, so every femtofarad on
FLAG adds 4 to 5 ns to the delay at ff_hot. That figure comes from ngspice runs of the delay
bench outside signoff, on the extracted netlist of the first drawing at ff_hot: removing
FLAG's 4.9 fF to VSS took 21 ns off the delay, and removing its 8.3 fF to FLAGB took 41 ns.
FLAG therefore has its own spine in a lane between XIN1 and XHN in the nMOS row and between
XIP1 and XIP2A in the pMOS row, and its tracks are 1.6 to 6.3 um long. The tracks and spines of the switching nets (FLAG, FLAGB, SW, OVP,
FLAGL and PX) keep a static net, or a track that does not overlap them, between themselves and
FS, MID, REPLICA and I2.

In the first drawing of this circuit, FLAG had a spine on the left beside FLAGB, and the
sign-off run of revision a7a7498 extracted 25.0 fF on FLAG (8.3 fF of it to FLAGB) and a delay
of 198.8, 163.8 and 243.0 ns at tt, ss_cold and ff_hot. With the lane, FLAG carries 9.2 fF and
the delay is the one under "Results".

Matched rows
------------

The pairs that set the release ratio are in common-centroid order, with a dummy at each end.
A dummy has every terminal on the row's supply, so LVS drops it.

.. list-table::
   :header-rows: 1

   * - Row
     - Order from left to right
     - Dummies
   * - Sink and replica, nMOS
     - DN1, XM10A, XM11A, XM11B, XM10B, DN2
     - gate, source, drain and body on VSS
   * - Sense diode and copy, pMOS
     - DP1, XM7A, XM8A, XM8B, XM7B, DP2
     - gate, source, drain and body on VDD

The B devices are mirror images of the A devices. Each side of a mirror (XM10A with XM10B,
for example) therefore has one device of each current direction, and the supply columns of
the outer pair face the dummies.

Wells and taps
--------------

Each row is covered by one ThickGateOx rectangle, and each pMOS row by one pSD rectangle. One
NWell rectangle covers both pMOS rows and their taps, with one nBuLay rectangle of the same
size, so the nBuLay that the DRC deck grows inside the well merges with that of the ntap1
cells without a jog (NBL.a). The well is on VDD, as the schematic assumes, since every pMOS body
there is VDD.

Substrate taps (``ptap1``) sit on the VSS tracks above and below every matched nMOS, above
every nMOS of the second row that is 10 um long or more, and at both ends of that row, so every
N+ area lies within 20 um of a tap (LU.b). The matched nMOS are 31.2 um wide, so a tap on one
side alone would leave their far end out of reach. Well taps (``ntap1``) sit on the VDD tracks above every matched pMOS, below
every pMOS of the third row that is 8 um long or more, and at both ends of that row.

Ports
-----

Every port is labelled on the Metal2 pin datatype (10/25) at the top of its spine.

.. list-table::
   :header-rows: 1

   * - Port
     - Side
   * - VDD, VSS, SNS, CTRL, I1, I2, OVP, OVPHOLD
     - left
   * - PBIAS
     - right

Inner nets are not labelled. The extraction keeps the schematic's names after the match, so
benches can still probe TRIP, MID, FLAG, FS, SW, D2, NGATE, NCAS, PCAS and REPLICA as
``xdut.trip`` and so on.

Building and checking
---------------------

Build the GDS and run every check of the block::

    make build/gds/narsen_cmp.gds
    signoff run signoff/narsen_cmp.toml

While you work on the layout, ``signoff run signoff/narsen_cmp.toml --only drc,lvs`` takes
about 25 s on two cores, and ``signoff extract signoff/narsen_cmp.toml narsen_cmp`` writes the
extracted netlist to ``build/extracted/narsen_cmp.spice``.

The configuration holds one own row, the delay from a 3.33 uA current step (200 mV over
R1 = 60 kOhm) with a 10 ns edge to OVP high. Its testbench ``benches/cells/cmp_delay.sp`` feeds
the block from stand-ins: four PBIAS units, nMOS sinks of 0.5 uA for I1 and 1.5 uA for I2
(midscale), a current-controlled source for the follower and the regulator output held at
1.1 V. OVP drives an sg13_hv inverter and 50 fF.

The layout fault ``cmp_dummy_drain`` wires one side of the right-hand pMOS dummy to MID, and
LVS must report the extra device. In the sign-off run of revision 40d82c7 it found 20 pMOS in
the layout against 19 in the schematic, with parallel devices counted as one.

Results
-------

The sign-off run of revision 40d82c7 (``signoff run signoff/narsen_cmp.toml``) ended SIGNOFF
PASS with no DRC violation, 44 devices and 9 ports matched by LVS, and the layout fault caught
by LVS. ``make rules`` on the same GDS reported 0 violations. The delay comes from the
extracted layout, and the schematic figures from ``signoff sim signoff/narsen_cmp.toml
cmp_delay --schematic`` at the same revision, on the cell without wire loads.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Delay from a 3.33 uA step, extracted layout
     - at most 250 ns
     - 136.5 ns
     - 106.9 ns
     - 172.4 ns
   * - Same bench, schematic
     - none
     - 98.1 ns
     - 75.1 ns
     - 127.1 ns

The limit is half the specification's 500 ns from a 200 mV step, because the whole circuit
adds the amplifier and the follower to the comparator's own delay.

The extraction of the same run (capacitance only, 438.7 fF of wiring in all) gives these
totals for the nets that an earlier schematic loaded with estimates, and for FLAG:

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - Extracted
     - Of which to VDD or VSS
   * - TRIP
     - 5 fF
     - 14.0 fF
     - 7.4 fF
   * - MID
     - 5 fF
     - 12.8 fF
     - 4.0 fF
   * - NGATE
     - 20 fF
     - 193.3 fF
     - 180.8 fF
   * - NCAS
     - 10 fF
     - 24.6 fF
     - 6.9 fF
   * - FLAG
     - none
     - 9.2 fF
     - 4.4 fF

Note that Magic counts about 0.09 fF for every um2 of gate area as capacitance from the gate
net to the substrate or well, on top of the model's own gate capacitance. A single 10.4/10 um
nMOS with nothing but a gate contact extracts 10.9 fF from gate to substrate, and a 2.6/10 um
one 3.8 fF. Most of NGATE's figure therefore comes from the 1685 um2 of gate on that net (XM10,
XM11, XNB and XNS), and about 18 fF of SNS's 54.1 fF from the gates of XM7 and XM8. NCAS couples
10.8 fF to NREF, because their tracks run side by side in channel 2 and their spines are
neighbours.
