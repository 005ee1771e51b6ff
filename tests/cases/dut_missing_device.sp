* the pad without the probed transistor q1b, so a bench that probes it must fail
.subckt hohband rfin rfout vdd vss ibias trim2 trim1 trim0
xcore vdd vss broken_core
xle vss vss vss hohband_coil l=1n
rbias ibias vss 10k
rshunt1 rfin vss 150.48
rseries rfin rfout 37.352
rshunt2 rfout vss 150.48
vn1 rfout n1 0
vn2 rfout n2 0
vc3 rfout c3 0
.ends hohband
.subckt broken_core vdd vss
xin vdd vss broken_input
.ends broken_core
.subckt broken_input vdd vss
gq1a vdd c1a vdd vss 0.25m
xq1a c1a c1a vss vss npn13G2 Nx=8
.ends broken_input
