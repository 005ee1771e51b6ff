* a voltage gain of 10 from a 50 ohm input, a 0.3 mV tone at 1 GHz on rfout for the quiet window,
* and a supply load of 120 ohm in series with 2.4 uH that settles with a known time constant
.include probes.sp
.subckt hohband rfin rfout vdd vss ibias trim2 trim1 trim0
xl1 vdd coil1 vss hohband_coil l=1.5n
xlp vdd coil2 vss hohband_coil l=3n
xlc vdd coil3 vss hohband_coil l=5n
xloads coil1 coil2 coil3 vdd vss collector_loads
rbias ibias vss 10k
rin rfin vss 50
egain drive vss rfin vss 10
vquiet drive rfout dc 0 sin(0 0.3m 1g)
rsupply vdd lsupply 120
lsupply lsupply vss 2.4u
.ends hohband
