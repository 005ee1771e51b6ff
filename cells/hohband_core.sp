* hohband_core: the drawn core, the five blocks and the wiring between them
.subckt hohband_core rfin rfout vdd vss vssrf ibias trim2 trim1 trim0 emit ret n1 peak1 n2 peak2 c3

xdecap vdd vddf vss hohband_decap
xbias ibias trim2 trim1 trim0 i1 i2 i3 vdd vss hohband_bias
xin rfin emit ret qbase n1 peak1 i1 vddf vss vssrf hohband_input
xgain n1 n2 peak2 i2 vddf vss hohband_gain
xout n2 c3 rfout i3 vdd vss hohband_output

.ends hohband_core
