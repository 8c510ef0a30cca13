Trim DAC layout
===============

The trim DAC ``narsen_trim`` is drawn by one KLayout Python script, ``layout/narsen_trim.py``,
from the kit's PCells ``pmosHV``, ``nmosHV``, ``ptap1`` and ``ntap1``. Every device is a single
finger of the schematic's size. The script types every device with its nets, the track order
of every channel and the position of every spine, and draws them with the row helpers that the
comparator also uses. It reads nothing from the schematic, so a net changed there must be
changed in the script's tables too, and LVS reports a table that was missed. The block is
103.5 um wide and 67.8 um high (7019 um2 as LVS measures it).

Floorplan
---------

The devices sit in eight rows. A row has its source and drain columns on one side and its gate
contacts on the other, and each side faces a routing channel. The two dummy rows of the array
take their gates across the device to the channel on their source and drain side, so they need
no channel of their own.

.. list-table::
   :header-rows: 1

   * - Row, from the bottom
     - Devices
     - Sources and drains
     - Gates
   * - Split
     - the 1:3 split and two dummies, 1/8 um
     - down, channel C0
     - up, channel C1
   * - Logic
     - bit inverters and steering switches
     - up, channel C2
     - down, channel C1
   * - Bottom dummies
     - eleven dummy units
     - up, channel A0
     - across the row, channel A0
   * - Array rows 1 to 3
     - the 27 units, 2/8 um, with a dummy at each end
     - down, channels A0 to A2
     - up, channels A1 to A3
   * - Top dummies
     - eleven dummy units
     - down, channel A3
     - across the row, channel A3

A terminal reaches its channel through Via1, a vertical Metal2 stub and Via2 onto a horizontal
Metal3 track, one track for each net in each channel. A net found in more than one channel,
and every port, is joined by a vertical Metal2 spine. Every row of the array and the split
row share one column pitch of 9.28 um, so their stubs fall at 0.15, 4.34 and 8.53 um from the
start of a column. A spine that crosses them sits between 0.75 and 3.74 um or between 4.94 and
7.93 um into a column, 0.6 um clear of every stub. The spines of the logic row run beside it,
TRIM4B to TRIM0B, VDD and VSS on the left and RUNG4 to RUNG0 and TAIL on the right.

.. list-table::
   :header-rows: 1

   * - Channel
     - Between
     - Tracks, from the bottom
   * - C0
     - block edge and split row
     - VSS I2 I1 TAIL
   * - C1
     - split and logic rows
     - TAIL VSS, TRIM4 to TRIM0, TRIM4B to TRIM0B
   * - C2
     - logic row and bottom dummies
     - VDD VSS, TRIM4B to TRIM0B, TAIL, RUNG4 to RUNG0
   * - A0
     - bottom dummies and row 1
     - VDD BASE1 LADA LADE RUNG0M LADC RUNG2M LADB RUNG3M LADD RUNG1M RUNGTM BASE2
   * - A1
     - rows 1 and 2
     - PBIAS VDD BASE1 LADE LADD LADC LADB LADA RUNG4M RUNG4 TAIL BASE2
   * - A2
     - rows 2 and 3
     - PBIAS VDD BASE2 BASE1 LADA VSS RUNGTM RUNG1 RUNG1M RUNG3 RUNG3M RUNG2 RUNG2M RUNG0 RUNG0M
   * - A3
     - row 3 and top dummies
     - PBIAS VDD

In a channel that is reached from both sides, the nets of the lower row take the lower
tracks, so no stub from below meets one from above.

Unit array
~~~~~~~~~~

The 27 unit pMOS form three rows of nine inside a ring of 28 dummy units. Rows are listed from
the top, and D is a dummy:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices, left to right
   * - top
     - eleven dummies
   * - 3
     - D XBB2 XH4 XRTB XR1B XR3B XR2B XR0B XH2 XBA2 D
   * - 2
     - D XBA3 XS10 XS32 XR4A XS43 XR4B XS21 XBC1 XBB3 D
   * - 1
     - D XBA1 XH1 XR0A XR2A XR3A XR1A XRTA XH3 XBB1 D
   * - bottom
     - eleven dummies

XS43, the series unit of the most significant bit, is placed at the centre. Every pair is
placed point-symmetric about the centre, so its centroid is the array's centre: the rung
pairs XR4 to XR0, the termination XRT, the four ladder head units XH1 to XH4 and two units each
of XBA and XBB. The MSB rung XR4A and XR4B sits beside XS43, and the rung of bit 3 above and
below it. The single units are placed in mirrored pairs on the centre row (XS32 with XS21,
XS10 with XBC1, XBA3 with XBB3). The partner of a device is turned round as well, so the
source of a row 1 unit is on its left and that of its row 3 partner on its right.

Every dummy has its gate, source, drain and body on VDD, so LVS drops it.

Split row
~~~~~~~~~

The five nMOS of the 1:3 split are placed under columns 2 to 8 of the array, between two
dummies with every terminal on VSS:

    dummy XNI2A XNI2B XNI1 XND XNI2C dummy

The release ratio depends on I1 against I2 alone, and the trim cannot correct it. XNI1 is
therefore placed at the centre, and the centroid of the three I2 units lies a third of a pitch
from it. An error between the diode XND and the legs moves I1 and I2 together and is trimmed
out.

Logic row
~~~~~~~~~

The five nMOS inverters XTI4N to XTI0N start at x = 29.6 um, outside the well. The well holds
the 15 pMOS from x = 41.5 um, each bit from 4 to 0 with its inverter pMOS XTInP followed by its
steering switches XSWnT and XSWnD, and an ntap1 at each end.

Wells, taps and layers
----------------------

Three ptap1 cells on the VSS track of C0 (x = 21.1, 48.35 and 80.0 um) keep every N+ area of
the split and logic rows within 20 um of a substrate tie (LU.b). The array's well has an ntap1
on the VDD track of each of its four channels at five places (x = 2.0, 21.1, 48.35, 80.0 and
94.8 um), which keeps every unit within 20 um of a well tie (LU.a).

The array's NWell is one rectangle 1 um beyond the dummy rows, with one nBuLay rectangle of the
same size, so the nBuLay that the DRC deck grows inside a large well merges with that of the
ntap1 cells without a jog (NBL.a). The logic row's well is drawn 0.62 um around its two ntap1
cells and is 2.24 um high. The deck grows no nBuLay in a well under 3 um wide, so that well
keeps only the nBuLay of its two ntap1 cells. The well stays 0.78 um clear of the inverter
nMOS (NW.d1 asks 0.62 um).

One ThickGateOx rectangle covers each row, and each pMOS row gets one pSD rectangle. The logic
row gets one ThickGateOx rectangle over its nMOS part and one over its pMOS part, 2.7 um apart,
and its two well ties sit outside ThickGateOx, 0.58 um from it.

Ports
-----

Every port is labelled on the Metal2 pin datatype (10/25) at the top of its spine. A port found
in one channel only is labelled on a Via2 pad that sits on one of its stubs.

.. list-table::
   :header-rows: 1

   * - Port
     - Place of the label
   * - VDD
     - its spine left of the logic row, on the VDD track of A3
   * - VSS
     - its spine left of the logic row, on the VSS track of A2
   * - PBIAS
     - its spine in column 5, on the PBIAS track of A3
   * - TRIM4 to TRIM0
     - the gate stubs of XTI4N to XTI0N in C1
   * - I1, I2
     - the drain stubs of XNI1 and XNI2B in C0

Building and checking
---------------------

Build the GDS, then run the sign-off of the block (DRC, LVS, extraction and the law bench on
the extracted netlist at tt, ss_cold and ff_hot)::

    make build/gds/narsen_trim.gds
    signoff run signoff/narsen_trim.toml

Write the extracted netlist to ``build/extracted/narsen_trim.spice`` with::

    signoff extract signoff/narsen_trim.toml narsen_trim

The script stops with an error when a Metal2 stub or spine of one net comes within 0.21 um of
one of another net, so a moved device or spine fails at build time rather than in DRC. Note
that it does not look at pads of one net on one track (see "Notches between via pads of one
net").

Results
-------

The figures come from ``signoff run signoff/narsen_trim.toml`` at revision 2fc560f, which
ended SIGNOFF PASS with no DRC violation, an LVS match of 52 devices and 10 ports, and
388.4 fF of extracted wiring capacitance. The bench sets codes 0, 16 and 31 and compares
I1 + I2 with (24 + code)/40 of its value at code 16, one step being a fortieth of that value.
The schematic figures come from ``signoff sim signoff/narsen_trim.toml trim_law --schematic``
at each corner, on the same revision.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Largest error at codes 0 and 31, extracted layout
     - at most 0.5 LSB
     - 0.061 LSB
     - 0.050 LSB
     - 0.067 LSB
   * - The same, schematic
     - none
     - 0.061 LSB
     - 0.050 LSB
     - 0.068 LSB
   * - I1 + I2 at codes 0, 16 and 31, extracted layout
     - none
     - 1.228, 2.042, 2.806 uA
     - 1.223, 2.035, 2.797 uA
     - 1.233, 2.049, 2.815 uA

The bench solves operating points, so the extracted capacitance cannot move the row. The small
change at ff_hot comes from the junction areas of the drawn diffusions.

The extraction of the same revision (``signoff extract``, capacitance only) replaces the
estimated wire loads that the schematic carried before the block was drawn:

.. list-table::
   :header-rows: 1

   * - Node
     - Estimate
     - Extracted
   * - TAIL
     - 10 fF
     - 32.7 fF (18.8 fF of it to VSS)
   * - LADA
     - 5 fF
     - 29.7 fF (13.0 fF of it to BASE1, whose tracks run beside it in A0 and A2)

Planted fault
-------------

The circuit fault ``trim_bits_swapped`` gives the steering switches of bits 3 and 4 each
other's trim lines, in the schematic and in the script's device table alike, so LVS still
matches. The 16 LSB rung then follows TRIM3 and the 8 LSB rung follows TRIM4. Codes 0 and 31
keep 24 and 55 LSB, but code 16 gives 32 LSB instead of 40, and codes 8 to 15 come out above
codes 16 to 23. Because the bench takes its step from code 16, ``trim_law`` should read 6 LSB
at code 0 and 13.75 LSB at code 31.

The sign-off run of revision db139ab applied the fault to a copy, drew the layouts again with
``make layout`` and caught it by ``trim_law`` at 13.58 to 13.64 LSB across the three corners.
The figures below come from ``signoff sim signoff/narsen_trim.toml trim_law --corner tt`` on
the extracted layout, with and without the patch applied to a copy. On that copy the kit's DRC
found no violation and LVS matched 52 devices and 10 ports.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Without the fault
     - With the fault
   * - I1 + I2 at codes 0, 16 and 31
     - 1.228, 2.042, 2.806 uA
     - 1.228, 1.636, 2.806 uA
   * - Error at codes 0 and 31
     - 0.061, -0.023 LSB
     - 6.03, 13.61 LSB
   * - ``trim_law``
     - 0.061 LSB
     - 13.61 LSB
