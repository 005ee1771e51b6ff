* a memoryless cubic that compresses, 10 v(rfin) - 2e4 v(rfin)^3 from a 50 ohm input on vssrf to rfout on vss
* In the fixture the cubic term takes 1.4 dB of gain at -32 dBm and 1 dB at -33.5 dBm.
.include probes.sp
.subckt hohband rfin rfout vdd vss vssrf ibias trim2 trim1 trim0
xl1 vdd coil1 vss hohband_coil l=1.5n
xlp vdd coil2 vss hohband_coil l=3n
xlc vdd coil3 vss hohband_coil l=5n
xloads coil1 coil2 coil3 vdd vss collector_loads
rbias ibias vss 10k
rin rfin vssrf 50
evss vss vssrf rfin vssrf 1
* the cube is written as a product because ngspice takes x^3 of a negative x as |x|^3
bcubic rfout vss v = 10*v(rfin,vssrf) - 2e4*v(rfin,vssrf)*v(rfin,vssrf)*v(rfin,vssrf)
.ends hohband
