* hohband: the core with its four coils
.subckt hohband rfin rfout vdd vss ibias trim2 trim1 trim0
xcore rfin rfout vdd vss ibias trim2 trim1 trim0 emit n1 peak1 n2 peak2 c3 hohband_core

* coils outside the core
* le with cin tunes out the emitter node, 6 nH gave the lowest noise figure with S11 under -15 dB
xle emit vss vss hohband_coil l=6n
xl1 peak1 n1 vss hohband_coil l=4n
xlp peak2 n2 vss hohband_coil l=3n
xlc vdd c3 vss hohband_coil l=5n
.ends hohband
