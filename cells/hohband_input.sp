* hohband_input: common-base input stage
.subckt hohband_input rfin emit out peak ib vddf vss

* dc block on the antenna port
* an antenna or filter that shorts rfin to vss would otherwise bypass LE and nearly double Ic of q1
xcin emit rfin cap_cmim w=58u l=58u ; bottom plate on the pad side

* common-base pair, LE returns the emitters to vss
* 16 emitters at 0.6 mA: 1/gm of 43 ohm at 27 C, 51 ohm at 85 C, low rb
xq1a out base emit vss npn13G2 Nx=8
xq1b out base emit vss npn13G2 Nx=8

* base held at ground
* any impedance left at the base of a common-base stage gives it negative input resistance
xcb1 base vss cap_cmim w=60u l=60u
xrb1 ib base vss rppd w=1u l=7.4u

* reference, 1:8
* qr1's emitter resistor is 8 x the 17.3 ohm DC resistance of LE, and rbr1 is 8 x rb1 so the base-current drops match
xqr1 ib rbase remit vss npn13G2 Nx=2
xrbr1 ib rbase vss rppd w=1u l=61u
xrer1 remit vss vss rsil w=1u l=18.6u

* load, in series with L1 outside the core
* 500 ohm holds its share of the noise factor to 4 Rs / R1 = 0.4, and leaves Vcb of q1 near -0.2 V at slow_cold
xr1 vddf peak vss rppd w=2u l=3.6u
.ends hohband_input
