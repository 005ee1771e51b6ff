* hohband_core: the drawn core, the five leaves and the estimated wires between them
.subckt hohband_core rfin rfout vdd vss ibias trim2 trim1 trim0 emit n1 peak1 n2 peak2 c3

xdecap vdd vddf vss hohband_decap
xbias ibias trim2 trim1 trim0 i1 i2 i3 vdd vss hohband_bias
xin rfin emit n1 peak1 i1 vddf vss hohband_input
xgain n1 n2 peak2 i2 vddf vss hohband_gain
xout n2 c3 rfout i3 vdd vss hohband_output

* estimated wire loads
xwrfin rfin vss cparasitic c=52f
xwemit emit vss cparasitic c=10f
xwn1 n1 vss cparasitic c=15f
xwn2 n2 vss cparasitic c=15f
xwc3 c3 vss cparasitic c=20f
xwi1 i1 vss cparasitic c=10f
xwi2 i2 vss cparasitic c=10f
xwi3 i3 vss cparasitic c=10f
xwvddf vddf vss cparasitic c=10f
.ends hohband_core
