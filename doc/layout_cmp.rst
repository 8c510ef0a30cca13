Comparator layout
=================

The comparator ``narsen_cmp`` is drawn by one KLayout Python script, ``layout/narsen_cmp.py``,
from the kit's PCells ``nmosHV``, ``pmosHV``, ``ptap1`` and ``ntap1``. Every device is a single
finger of the schematic's size, and every wire is an explicit stub, track or spine of the
script. The block is 84.7 um wide and 65.8 um high (5570 um2).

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
     - XM10A/B, XM11A/B and two dummies, 10.4/10 um
     - up, channel 1
     - down, channel 0
   * - Other nMOS
     - XM11C, inverter and hold nMOS, XNCB, XMK, XNRF, XNB, XNS
     - up, channel 2
     - down, channel 1
   * - Other pMOS
     - XM8C, inverter and hold pMOS, XM9, XMS, XPB1, XPB2, XPR1, XPR2
     - down, channel 2
     - up, channel 3
   * - Matched pMOS
     - XM7A/B, XM8A/B and two dummies, 7/7 um
     - up, channel 4
     - down, channel 3

A terminal reaches its channel through Via1, a vertical Metal2 stub and Via2 onto a horizontal
Metal3 track, one track for each net in each channel. Nets that appear in more than one
channel, and every port, are joined by a vertical Metal2 spine beside the rows, on the left
for the comparator node and the logic, on the right for the bias lines. Stubs from the two
rows of one channel may cross, so the order of tracks and the position of XMK (beside the VDD
column of XPB1) are chosen to keep them apart (see "Stubs from two rows in one channel").

The comparator node TRIP has its spine nearest to the rows with a free slot beside it, and its
tracks lie between bias nets, never beside FLAG (see "Comparator node beside the inverter
output").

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
cells without a jog (NBL.a).

Substrate taps (``ptap1``) sit on the VSS track above every matched nMOS, above every 10 um
nMOS of the second row, and at both ends of that row, so every N+ area lies within 20 um of
a tap (LU.b). Well taps (``ntap1``) sit on the VDD tracks above every matched pMOS, below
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
benches can still probe TRIP, MID, NGATE, NCAS, PCAS and REPLICA as ``xdut.trip`` and so on.

Building and checking
---------------------

Build the GDS and run every check of the block::

    make build/gds/narsen_cmp.gds
    signoff run signoff/narsen_cmp.toml

While you work on the layout, ``signoff run signoff/narsen_cmp.toml --only drc,lvs`` takes
about 10 s, and ``signoff extract signoff/narsen_cmp.toml narsen_cmp`` writes the extracted
netlist to ``build/extracted/narsen_cmp.spice``.

The configuration holds one own row, the delay from a 3.33 uA current step (200 mV over
R1 = 60 kOhm) with a 10 ns edge to OVP high. Its testbench ``benches/cells/cmp_delay.sp`` feeds
the block from stand-ins: four PBIAS units, nMOS sinks of 0.5 uA for I1 and 1.5 uA for I2
(midscale), a current-controlled source for the follower and the regulator output held at
1.1 V. OVP drives an sg13_hv inverter and 50 fF.

The layout fault ``cmp_dummy_drain`` wires one side of the right-hand pMOS dummy to MID, and
LVS must report the extra device.

Results
-------

The sign-off run of revision 7f96b00 (``signoff run signoff/narsen_cmp.toml``) ended SIGNOFF
PASS with no DRC violation, 29 devices and 9 ports matched by LVS, and the layout fault caught
by LVS. The delay comes from the extracted layout, the schematic figures from
``signoff sim signoff/narsen_cmp.toml cmp_delay --schematic`` on the cell without wire loads.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Delay from a 3.33 uA step, extracted layout
     - at most 250 ns
     - 138.3 ns
     - 131.3 ns
     - 148.1 ns
   * - Same bench, schematic
     - none
     - 113.7 ns
     - 107.3 ns
     - 123.0 ns

The limit is half the specification's 500 ns from a 200 mV step, because the whole circuit
adds the amplifier and the follower to the comparator's own delay.

The extraction of the same revision (capacitance only, 273.5 fF of wiring in all) gives these
totals for the nets that the schematic loaded with estimates:

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - Extracted
     - Of which to VDD or VSS
   * - TRIP
     - 5 fF
     - 9.5 fF
     - 4.2 fF
   * - MID
     - 5 fF
     - 12.3 fF
     - 3.7 fF
   * - NGATE
     - 20 fF
     - 78.0 fF
     - 66.2 fF
   * - NCAS
     - 10 fF
     - 26.2 fF
     - 6.5 fF

Note that Magic counts about 0.09 fF for every um2 of gate area as capacitance from the gate
net to the substrate or well, on top of the model's own gate capacitance. A single 10.4/10 um
nMOS with nothing but a gate contact extracts 10.9 fF from gate to substrate, and a 2.6/10 um
one 3.8 fF. Most of NGATE's figure therefore comes from the 468 um2 of gate on that net (XM10,
XM11, XNB and XNS), and about 18 fF of SNS's 49.3 fF from the gates of XM7 and XM8. NCAS couples
14.6 fF to NREF, because their tracks run side by side across the block.
