* a collector current set by 0.1 V across LE and 28 ohm to vssrf, copied into L1, so that the dc
* resistance of LE sets Ic1
.subckt hohband rfin rfout vdd vss vssrf ibias trim2 trim1 trim0
xle emit ret vss hohband_coil l=5n
rdeg ret vssrf 28
vemit emit vssrf 0.1
xl1 vdd coil1 vss hohband_coil l=1.5n
fq1 coil1 vss vemit -1
rbias ibias vss 10k
rin rfin vssrf 50
rout rfout vss 50
.ends hohband
