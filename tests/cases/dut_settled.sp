* the gain case with its supply load as a plain 120 ohm, so the supply current follows the ramp
* and is settled when it ends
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
rsupply vdd vss 120
.ends hohband
