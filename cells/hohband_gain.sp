* hohband_gain: degenerated common-emitter gain stage with a shunt-peaked load
.subckt hohband_gain in out peak ib vddf vss

* coupling
* 0.6 pF passes n1 to the base of q2 without a capacitive divider, which cost 0.4 dB of noise figure at 122 fF
xcc1 in base cap_cmim w=20u l=20u

* four repeated instances at 0.5 mA each, the kit draws one area spread per instance
* eight emitters loaded n1 with 55 fF through Cc1 and cost more in the band than their lower rb gave
* 2 mA keeps the signal current a small share of the bias, since this stage makes most of the third-order products
xq2a out base eser vss npn13G2 Nx=1
xq2b out base eser vss npn13G2 Nx=1
xq2c out base eser vss npn13G2 Nx=1
xq2d out base eser vss npn13G2 Nx=1

* degeneration
* The 8 ohm part is left unbypassed and feeds back the signal current. The 62 mV of DC drop
* cuts the effect of the HBT area spread on Ic2 to 0.3, which the single reference needs.
xrs2 eser emit vss rsil w=2u l=1u
xre2 emit vss vss rsil w=1u l=2u
xce2 emit vss cap_cmim w=38u l=38u

* bias feed, 10 kohm for noise
xrb2 ib base vss rppd w=1u l=38.3u

* reference, one instance among q2 at its density, 1:4, with 4 x (rs2 + re2) and 4 x rb2
* One instance leaves i2 at 0.5 mA and the pmos mirror as it is.
xqr2a ib rbase remit vss npn13G2 Nx=1
xrbr2 ib rbase vss rppd w=1u l=153.2u
xrer2 remit vss vss rsil w=1u l=15.65u

* the reference node is bypassed, otherwise rbr2 and qr2 reach the base of q2 through rb2
xcbyp2 ib vss cap_cmim w=40u l=40u

* load, shunt-peaked by LP outside the core
* 108 ohm keeps the drop of 2 mA near that of the first cut; 54 ohm tilted the band down by a further 0.5 dB at slow_hot
xr2 vddf peak vss rppd w=4u l=1.4u
.ends hohband_gain
