* the pad without the coil l1, so a bench that reads the current of l1 must fail
.include probes.sp
.subckt hohband rfin rfout vdd vss vssrf ibias trim2 trim1 trim0
xlp vdd coil2 vss hohband_coil l=3n
xlc vdd coil3 vss hohband_coil l=5n
xloads vdd coil2 coil3 vdd vss collector_loads
rbias ibias vss 10k
rshunt1 rfin vssrf 150.48
rseries rfin rfout 37.352
rshunt2 rfout vss 150.48
vn1 rfout n1 0
vn2 rfout n2 0
vc3 rfout c3 0
.ends hohband
