* Bench power stage

.subckt power_stage CTRL RAIL VIN VSS rload=120 cload=4.7n offset=0

* Driver and source resistor
* Offset lifts the driver gate above CTRL, so the loop settles CTRL lower by as much at one load.
Voffset GATE CTRL {offset}
XMdrv DRAIN GATE SOURCE VSS sg13_hv_nmos w=150u l=1u ng=10  $ gm/ID 11 at 130 uA, holds CTRL near 1.15 V
Rs SOURCE VSS 2.6k

* Mirror into the pass device
* Split the wide devices into fingers, because one 11 mm gate finger puts a 50 kHz pole in the loop.
* Load the pass gate with Rb, so the pass device is off before the driver is, and idle CTRL stays above the clamp.
Rb VIN DRAIN 24k
XMdiode DRAIN DRAIN VIN VIN sg13_hv_pmos w=110u l=0.5u ng=10  $ gm/ID 10, one hundredth of the pass device
XMpass RAIL DRAIN VIN VIN sg13_hv_pmos w=11000u l=0.5u ng=100  $ 10 mA at gm/ID 10, N = 100

* Decoupling and core load
Cload RAIL VSS {cload}
Rload RAIL VSS {rload}
.ends power_stage
