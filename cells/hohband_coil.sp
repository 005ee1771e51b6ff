* hohband_coil: lumped model of a spiral coil outside the drawn core
.subckt hohband_coil plus minus vss l=1n
* series loss sets a Q of 10 at 4.6 GHz (2 pi 4.6 GHz = 2.89027e10 rad/s), aluminium tempco
lcoil plus mid {l}
rcoil mid minus {2.89027e10*l/10} tc1=3.5e-3
* winding capacitance to substrate, split between the two ends
cplus plus vss {l*2.5e-6}
cminus minus vss {l*2.5e-6}
.ends hohband_coil
