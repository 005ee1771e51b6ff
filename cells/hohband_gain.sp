* hohband_gain: degenerated common-emitter gain stage with a shunt-peaked load
.subckt hohband_gain in out peak ib vddf vss

* coupling
* 0.6 pF passes n1 to the base of q2 without a capacitive divider, which cost 0.4 dB of noise figure at 122 fF
xcc1 in base cap_cmim w=20u l=20u

* four repeated instances, the kit draws one area spread per instance
* eight emitters loaded n1 with 55 fF through Cc1 and cost more in the band than their lower rb gave
xq2a out base emit vss npn13G2 Nx=1
xq2b out base emit vss npn13G2 Nx=1
xq2c out base emit vss npn13G2 Nx=1
xq2d out base emit vss npn13G2 Nx=1

* degeneration, bypassed in the band so the gain tilts up toward 6.1 GHz
* 50 mV of DC drop cuts the effect of the HBT area spread on Ic2 to a third
xre2 emit vss vss rsil w=1u l=5.85u
xce2 emit vss cap_cmim w=38u l=38u

* bias feed, 10 kohm for noise
xrb2 ib base vss rppd w=1u l=38.3u

* reference, two instances among q2 at its density, 1:2, with 2 x re2 and 2 x rb2
xqr2a ib rbase remit vss npn13G2 Nx=1
xqr2b ib rbase remit vss npn13G2 Nx=1
xrbr2 ib rbase vss rppd w=1u l=76.6u
xrer2 remit vss vss rsil w=1u l=13u

* the reference node is bypassed, otherwise rbr2 and qr2 reach the base of q2 through rb2
xcbyp2 ib vss cap_cmim w=40u l=40u

* load, shunt-peaked by LP outside the core
xr2 vddf peak vss rppd w=2u l=1.4u
.ends hohband_gain
