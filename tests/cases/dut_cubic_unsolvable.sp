* the cubic case with a node whose equation, v = 1 + v^2 + 4e4 (v(rfin)^2 - 25u), has a root only while
* v(rfin) stays within 2.5 mV, so a tone of -62 dBm runs and one of -32 dBm stops the transient
.include probes.sp
.subckt hohband rfin rfout vdd vss vssrf ibias trim2 trim1 trim0
xl1 vdd coil1 vss hohband_coil l=1.5n
xlp vdd coil2 vss hohband_coil l=3n
xlc vdd coil3 vss hohband_coil l=5n
xloads coil1 coil2 coil3 vdd vss collector_loads
rbias ibias vss 10k
rin rfin vssrf 50
evss vss vssrf rfin vssrf 1
bcubic rfout vss v = 10*v(rfin,vssrf) + 1333*v(rfin,vssrf)*v(rfin,vssrf)*v(rfin,vssrf)
rroot root vss 1
broot vss root i = 1 + v(root,vss)*v(root,vss) + 4e4*(v(rfin,vssrf)*v(rfin,vssrf) - 25u)
.ends hohband
