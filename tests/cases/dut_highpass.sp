* series 0.5 pF between rfin and rfout, so S21 rises across the band
.include probes.sp
.subckt hohband rfin rfout vdd vss ibias trim2 trim1 trim0
xcore vss vss vdd vss probe_core
xle vss vss vss hohband_coil l=1n
rbias ibias vss 10k
cseries rfin rfout 0.5p
vn1 rfout n1 0
vn2 rfout n2 0
vc3 rfout c3 0
.ends hohband
