* vdd reaches rfout through 450 ohm, flat across 1 to 100 MHz
.include probes.sp
.subckt hohband rfin rfout vdd vss vssrf ibias trim2 trim1 trim0
xl1 vdd coil1 vss hohband_coil l=1.5n
xlp vdd coil2 vss hohband_coil l=3n
xlc vdd coil3 vss hohband_coil l=5n
xloads coil1 coil2 coil3 vdd vss collector_loads
rbias ibias vss 10k
rfin rfin vssrf 50
rcouple vdd rfout 450
vn1 vdd n1 0
vn2 rfout n2 0
vc3 vdd c3 0
.ends hohband
