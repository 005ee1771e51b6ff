* flat core whose gain stage has no element on n1
.subckt hohband_core rfin rfout vdd vss vssrf ibias trim2 trim1 trim0 emit ret n1 peak1 n2 peak2 c3
X0 n1 xin_base emit vss npn13g2 nx=1
X2 n2 xgain_base xgain_emit vss npn13g2 nx=4
X3 n2 xout_base cap_cmim l=57.7u w=57.7u
.ends hohband_core
