* hohband_gain: degenerated common-emitter gain stage with a shunt-peaked load
.subckt hohband_gain in out peak ib vddf vss

* coupling
* 0.6 pF passes n1 to the base of q2 without a capacitive divider, which cost 0.4 dB of noise figure at 122 fF
xcc1 in base cap_cmim w=20u l=20u

* small device keeps the capacitance of n1 down
xq2 out base emit vss npn13G2 Nx=4

* degeneration, bypassed from about 2.6 GHz up so the gain tilts up toward 6.1 GHz
xre2 emit vss vss rsil w=1u l=3.5u
xce2 emit vss cap_cmim w=35u l=35u

* bias feed, 5 kohm or more for noise
xrb2 ib base vss rppd w=1u l=19u

* reference, 1:4 at the density of q2, with 4 x re2 and 4 x rb2
xqr2 ib rbase remit vss npn13G2 Nx=1
xrbr2 ib rbase vss rppd w=1u l=76.6u
xrer2 remit vss vss rsil w=1u l=17.6u

* the reference node is bypassed, otherwise rbr2 and qr2 reach the base of q2 through rb2
xcbyp2 ib vss cap_cmim w=40u l=40u

* load, shunt-peaked by LP outside the core
xr2 vddf peak vss rppd w=2u l=1.4u
.ends hohband_gain
