* the resistor r1 (rppd, about 500 ohm) alone in series between rfin and rfout
.include probes.sp
.include named_core.sp
.subckt hohband rfin rfout vdd vss vssrf ibias trim2 trim1 trim0
xcore rfin rfout vss named_core
xle vss vss vss hohband_coil l=1n
xl1 vdd coil1 vss hohband_coil l=1.5n
xlp vdd coil2 vss hohband_coil l=3n
xlc vdd coil3 vss hohband_coil l=5n
xloads coil1 coil2 coil3 vdd vss collector_loads
rbias ibias vss 10k
vn1 rfout n1 0
vn2 rfout n2 0
vc3 rfout c3 0
.ends hohband
