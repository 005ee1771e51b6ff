* 40 mS from rfin on vssrf into rfout on vss, with 100 ohm at rfout and 20 fF back to rfin, so that K
* falls toward 20 GHz, where the ground bonds and their coupling move it
.include probes.sp
.subckt hohband rfin rfout vdd vss vssrf ibias trim2 trim1 trim0
xl1 vdd coil1 vss hohband_coil l=1.5n
xlp vdd coil2 vss hohband_coil l=3n
xlc vdd coil3 vss hohband_coil l=5n
xloads coil1 coil2 coil3 vdd vss collector_loads
rbias ibias vss 10k
rin rfin vssrf 50
gm rfout vss rfin vssrf 40m
rl rfout vss 100
cfb rfin rfout 20f
vn1 rfout n1 0
vn2 rfout n2 0
vc3 rfout c3 0
.ends hohband
