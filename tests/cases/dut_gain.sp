* a voltage gain of 10 from a 50 ohm input, a 0.3 mV tone at 1 GHz on rfout for the quiet window,
* and a supply load of 120 ohm in series with 2.4 uH that settles with a known time constant
.include probes.sp
.subckt hohband rfin rfout vdd vss ibias trim2 trim1 trim0
xcore vss vss vdd vss probe_core
xle vss vss vss hohband_coil l=1n
rbias ibias vss 10k
rin rfin vss 50
egain drive vss rfin vss 10
vquiet drive rfout dc 0 sin(0 0.3m 1g)
rsupply vdd lsupply 120
lsupply lsupply vss 2.4u
.ends hohband
