* flat core in the shape of an extracted one, for cutting at n1 and n2
.subckt hohband_core rfin rfout vdd vss vssrf ibias trim2 trim1 trim0 emit ret n1 peak1 n2 peak2 c3
X0 n1 xin_base emit vss npn13g2 nx=1
X1 n1 xgain_base cap_cmim l=20u w=20u
X2 n2 xgain_base xgain_emit vss npn13g2 nx=4
X3 n2 xout_base cap_cmim l=57.7u w=57.7u
X4 c3 xout_base emitter vss npn13g2 nx=4
Cw0 n1 vss 1.6e-14
Cw1 n1 xgain_base 2e-16
Cw2 n2 vss 1.2e-14
.ends hohband_core
