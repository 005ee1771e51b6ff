* the probed resistor r1 (rppd, about 500 ohm) alone in series between rfin and rfout
.include probes.sp
.subckt hohband rfin rfout vdd vss ibias trim2 trim1 trim0
xcore rfin rfout vdd vss probe_core
xle vss vss vss hohband_coil l=1n
rbias ibias vss 10k
vn1 rfout n1 0
vn2 rfout n2 0
vc3 rfout c3 0
.ends hohband
