* stand-ins for the collector currents that the benches read from the coils l1, lp and lc
* each is a vccs on vdd, so its current is known and ramps with vdd, and the three differ so that a swap shows
.subckt collector_loads c1 c2 c3 vdd vss
gq1 c1 vss vdd vss 0.5m
gq2 c2 vss vdd vss 0.8333m
gq3 c3 vss vdd vss 4.1667m
* the coils ring against a current source, so each end is damped without a dc path
rdamp1 c1 d1 50
cdamp1 d1 vss 1p
rdamp2 c2 d2 50
cdamp2 d2 vss 1p
rdamp3 c3 d3 50
cdamp3 d3 vss 1p
.ends collector_loads
