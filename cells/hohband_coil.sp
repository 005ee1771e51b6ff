* hohband_coil: lumped model of a spiral coil outside the drawn core
.subckt hohband_coil plus minus vss l=1n rdc_scale=1 q=10

* dc resistance of a 10 um wide topmetal2 spiral, 0.4 ohm per nH, aluminium tempco
* rdc_scale moves it over its stated tolerance without touching the rf loss
.param rdc_nominal={0.4e9*l}
.param rdc={rdc_nominal*rdc_scale}

* rf loss, an l2 || r2 section whose corner sits at 4.6 GHz (2 pi 4.6 GHz = 2.89027e10 rad/s)
* There it adds r2/2 and l2/2, so the series resistance is w l / q and the inductance is l. Below
* 1 GHz the section adds almost nothing, so the coil damps with little more than its dc resistance.
.param r2={2*(2.89027e10*l/q - rdc_nominal)}
.param l2={r2/2.89027e10}
lcoil plus mid {l - l2/2}
rdc mid skin {rdc} tc1=3.5e-3
lskin skin minus {l2}
rskin skin minus {r2} tc1=3.5e-3

* winding capacitance to substrate, split between the two ends
cplus plus vss {l*2.5e-6}
cminus minus vss {l*2.5e-6}
.ends hohband_coil
