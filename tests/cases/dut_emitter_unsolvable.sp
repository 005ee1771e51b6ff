* the emitter case with a node whose dc equation, v = 1 + v^2 + 1e4 (3.3 mA - I(LE)), has a root with LE
* at half its resistance (3.45 mA) and none with LE at twice it (3.13 mA), so the second operating point fails
.subckt hohband rfin rfout vdd vss vssrf ibias trim2 trim1 trim0
xle emit ret vss hohband_coil l=5n
rdeg ret vssrf 28
vemit emit vssrf 0.1
xl1 vdd coil1 vss hohband_coil l=1.5n
fq1 coil1 vss vemit -1
rbias ibias vss 10k
rin rfin vssrf 50
rout rfout vss 50
rroot root vss 1
broot vss root i = 1 + v(root,vss)*v(root,vss) + 1e4*(3.3m + i(vemit))
.ends hohband
