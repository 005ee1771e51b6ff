* vdd reaches rfout through 450 ohm, flat across 1 to 100 MHz
.include probes.sp
.subckt hohband rfin rfout vdd vss ibias trim2 trim1 trim0
xcore vss vss vdd vss probe_core
xle vss vss vss hohband_coil l=1n
rbias ibias vss 10k
rfin rfin vss 50
rcouple vdd rfout 450
vn1 vdd n1 0
vn2 rfout n2 0
vc3 vdd c3 0
.ends hohband
