* a voltage gain of 10 from a 50 ohm input on vssrf to rfout on vss, and a supply load of 120 ohm in
* series with 2.4 uH that settles with a known time constant
* The quiet window holds a 0.3 mV tone on rfout and the one that a 0.5 mA tone from vss to vssrf raises
* across the bonds, so it differs with each setting of the grounds. Both are at 100 MHz, which the
* bench's steps of up to 150 ps follow without the phase error of the trapezoidal rule at 1 GHz.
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
iground vss vssrf dc 0 sin(0 0.5m 100meg)
rsupply vdd lsupply 120
lsupply lsupply vss 2.4u
.ends hohband
