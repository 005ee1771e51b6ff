* the gain case with ten times the supply inductance, so the supply current still moves by about 1.6%
* from 600 to 700 ns and the pulse bench must stop
.include probes.sp
.subckt hohband rfin rfout vdd vss vssrf ibias trim2 trim1 trim0
xl1 vdd coil1 vss hohband_coil l=1.5n
xlp vdd coil2 vss hohband_coil l=3n
xlc vdd coil3 vss hohband_coil l=5n
xloads coil1 coil2 coil3 vdd vss collector_loads
rbias ibias vss 10k
rin rfin vssrf 50
egain drive vss rfin vssrf 10
vquiet drive rfout dc 0 sin(0 0.3m 100meg)
rsupply vdd lsupply 120
lsupply lsupply vss 24u
.ends hohband
