* hohband: the core with its four coils
.subckt hohband rfin rfout vdd vss vssrf ibias trim2 trim1 trim0
xcore rfin rfout vdd vss vssrf ibias trim2 trim1 trim0 emit ret n1 peak1 n2 peak2 c3 hohband_core

* coils outside the core
* le with cin tunes out the emitter node, 5 nH gave the lowest noise figure at slow_hot on the extracted core
* and its stated dc resistance is copied in the emitter of qr1, so a new value needs a new rer1
xle emit ret vss hohband_coil l=5n
xl1 peak1 n1 vss hohband_coil l=14n ; peaks n1, whose 143 fF on the extracted core sets a pole near 2.6 GHz with r1
xlp peak2 n2 vss hohband_coil l=10n ; n2 carries 42 fF of drawn wiring and cc2's top plate
xlc vdd c3 vss hohband_coil l=5n
.ends hohband
