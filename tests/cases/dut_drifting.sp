* a gain of 10 that settles by 10% with a time constant of 20 ns, too slowly for the window of the
* compression bench, whose halves then differ by 0.05 dB
.include probes.sp
.subckt hohband rfin rfout vdd vss vssrf ibias trim2 trim1 trim0
xl1 vdd coil1 vss hohband_coil l=1.5n
xlp vdd coil2 vss hohband_coil l=3n
xlc vdd coil3 vss hohband_coil l=5n
xloads coil1 coil2 coil3 vdd vss collector_loads
rbias ibias vss 10k
rin rfin vssrf 50
evss vss vssrf rfin vssrf 1
bgain rfout vss v = 10*v(rfin,vssrf)*(1 - 0.1*exp(-time/20n))
.ends hohband
