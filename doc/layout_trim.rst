Trim DAC layout
===============

The trim DAC ``narsen_trim`` is drawn by one KLayout Python script from the kit's PCells
(pmosHV, nmosHV, ptap1 and ntap1). The block is 110.1 um wide and 58.8 um tall, 6467 um2 as
LVS measures it. From the bottom it contains a substrate tie strip, the split row of nMOS, the
logic row with the bit inverters and steering switches, and the unit array, which sits in one
NWell inside a ring of well ties.

Every row reaches the routing channel below it with Metal1 stubs from its source and drain
stripes, and the channel above it from a contact on a poly head of each gate. A channel holds
horizontal Metal2 tracks, and a net that spans channels is joined by one vertical Metal3
column. The script reads the device names, nets and sizes from the schematic of the cell, so
the drawn wiring follows a change of a net there on the next build.

Floorplan
---------

Unit array
~~~~~~~~~~

The 27 unit pMOS (2 um by 8 um) form three rows of nine inside a ring of 28 dummy units.
Rows are listed from the top, and D is a dummy:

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
XS10 with XBC1, XBA3 with XBB3).

Every dummy has its gate, source, drain and body on VDD. The dummies of the top and bottom
rows are tied straight to the ring of ntap1 strips, whose Metal1 also joins the VDD tracks of
the array's channels on the left side.

Split row
~~~~~~~~~

The five nMOS of the 1:3 split (1 um by 8 um) are placed in one row between two dummies with
every terminal on VSS:

    dummy XNI2A XNI2B XNI1 XND XNI2C dummy

The release ratio depends on I1 against I2 alone, and the trim cannot correct it. XNI1 is
therefore placed at the centre, and the centroid of the three I2 units lies a third of a pitch
from it. An error between the diode XND and the legs moves I1 and I2 together and is trimmed
out. A ptap1 strip runs under the whole row.

Logic row
~~~~~~~~~

The row begins with a ptap1 and the five nMOS inverters XTI4N to XTI0N outside the well. In
the well, between two ntap1 cells, each bit from 4 to 0 has its inverter pMOS XTInP followed by
its steering switches XSWnT and XSWnD.

Layers
~~~~~~

One ThickGateOx rectangle covers each of the split row, the logic row and the array (the
array's covers its five rows and the ring). One nBuLay rectangle covers the ring, so that it
holds both the buried layer of the ntap1 strips and the one that the rule deck grows inside
the array's NWell. The well of the logic row is too narrow for the deck to grow a buried
layer and keeps only that of its two ntap1 cells.

Ports
-----

Every port is labelled on a Metal2 track (10/25) inside the block, not at its edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Channel of the label
   * - VDD
     - between the split and logic rows
   * - VSS, I1, I2
     - between the substrate strip and the split row
   * - PBIAS
     - between array rows 1 and 2
   * - TRIM4 to TRIM0
     - between the logic row and the array

Rebuilding and checking
-----------------------

Build the GDS, then run the sign-off of the block (DRC, LVS, extraction and the law bench on
the extracted netlist at tt, ss_cold and ff_hot)::

    make build/gds/narsen_trim.gds
    signoff run signoff/narsen_trim.toml

Write the extracted netlist to ``build/extracted/narsen_trim.spice`` with::

    signoff extract signoff/narsen_trim.toml narsen_trim

The script stops with an error when two stubs of different nets would come too close, so a
change of the floorplan fails at build time rather than in DRC.

Results
-------

The figures come from ``signoff run signoff/narsen_trim.toml`` at revision a4e507f, which
ended SIGNOFF PASS with no DRC violation, an LVS match of 52 devices and 10 ports, and
369 fF of extracted wiring capacitance. The bench sets codes 0, 16 and 31 and compares I1 + I2
with (24 + code)/40 of its value at code 16, one step being a fortieth of that value.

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
   * - The same, schematic (``signoff sim --schematic``)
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

The extraction replaces the estimated wire loads that the schematic carried before it was
drawn:

.. list-table::
   :header-rows: 1

   * - Node
     - Estimate
     - Extracted
   * - TAIL
     - 10 fF
     - 28.3 fF (18.2 fF of it to VSS)
   * - LADA
     - 5 fF
     - 36.6 fF (mostly to BASE1, BASE2, RUNGTM and LADE, whose tracks run beside it)
