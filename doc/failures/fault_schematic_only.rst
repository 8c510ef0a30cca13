Circuit fault lost once the comparator was extracted
====================================================

The first CI run with the comparator and the DAC extracted (revision 9f14a92) ended SIGNOFF
FAIL: the planted fault ``i2_switch_parity`` no longer failed ``function_tt``.

Cause
-----

The patch changed the gate of XM9 in ``cells/narsen_cmp.spice`` only. Since the whole-circuit
benches simulate the comparator from the extraction of its GDS, the faulted schematic never
reached them, and the monitor on the copy worked as before.

Fix
---

The patch now makes the same slip in the schematic and in the device table of
``layout/narsen_cmp.py``, so LVS still matches and the extraction carries the fault, and the
fault's ``build`` draws the layouts again. On the copy ``function_tt`` reads 0 at tt. If you
plant a fault in a drawn block, put it in its layout script as well, and give the fault a
build that draws the GDS.
