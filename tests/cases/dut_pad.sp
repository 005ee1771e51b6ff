* 6 dB pi attenuator for 50 ohm between rfin and rfout, its input shunt on vssrf and its output shunt on vss
.include probes.sp
.subckt hohband rfin rfout vdd vss vssrf ibias trim2 trim1 trim0
xl1 vdd coil1 vss hohband_coil l=1.5n
xlp vdd coil2 vss hohband_coil l=3n
xlc vdd coil3 vss hohband_coil l=5n
xloads coil1 coil2 coil3 vdd vss collector_loads
rbias ibias vss 10k
rshunt1 rfin vssrf 150.48
rseries rfin rfout 37.352
rshunt2 rfout vss 150.48
vn1 rfout n1 0
vn2 rfout n2 0
vc3 rfout c3 0
.ends hohband
