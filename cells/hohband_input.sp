* hohband_input: common-base input stage
.subckt hohband_input rfin emit out peak ib vddf vss

* dc block on the antenna port
* an antenna or filter that shorts rfin to vss would otherwise bypass LE and nearly double Ic of q1
xcin emit rfin cap_cmim w=58u l=58u ; bottom plate on the pad side

* common-base array, LE returns the emitters to vss
* 16 emitters at 0.73 mA: 1/gm of 35 ohm at 27 C and 42 ohm at 85 C trades 4 dB of S11 for a lower
* collector-noise share at the hot corners, where the noise figure binds
* The kit draws one area spread per instance, so Q1 and Qr1 are repeated instances to average it.
xq1a out base emit vss npn13G2 Nx=1
xq1b out base emit vss npn13G2 Nx=1
xq1c out base emit vss npn13G2 Nx=1
xq1d out base emit vss npn13G2 Nx=1
xq1e out base emit vss npn13G2 Nx=1
xq1f out base emit vss npn13G2 Nx=1
xq1g out base emit vss npn13G2 Nx=1
xq1h out base emit vss npn13G2 Nx=1
xq1i out base emit vss npn13G2 Nx=1
xq1j out base emit vss npn13G2 Nx=1
xq1k out base emit vss npn13G2 Nx=1
xq1l out base emit vss npn13G2 Nx=1
xq1m out base emit vss npn13G2 Nx=1
xq1n out base emit vss npn13G2 Nx=1
xq1o out base emit vss npn13G2 Nx=1
xq1p out base emit vss npn13G2 Nx=1

* base held at ground
* any impedance left at the base of a common-base stage gives it negative input resistance
xcb1 base vss cap_cmim w=60u l=60u
xrb1 ib base vss rppd w=1u l=7.4u

* reference, 16 instances among q1 at its density, 1:1
* Eight gave a sigma of Ic1 of 3.2% on the extracted core, because the area spread of the
* references adds to that of q1 and the pmos mirror adds 1.6% of its own.
* qr1's emitter resistor copies the 14.4 ohm DC resistance of LE, and rbr1 equals rb1 so the base-current drops match
xqr1a ib rbase remit vss npn13G2 Nx=1
xqr1b ib rbase remit vss npn13G2 Nx=1
xqr1c ib rbase remit vss npn13G2 Nx=1
xqr1d ib rbase remit vss npn13G2 Nx=1
xqr1e ib rbase remit vss npn13G2 Nx=1
xqr1f ib rbase remit vss npn13G2 Nx=1
xqr1g ib rbase remit vss npn13G2 Nx=1
xqr1h ib rbase remit vss npn13G2 Nx=1
xqr1i ib rbase remit vss npn13G2 Nx=1
xqr1j ib rbase remit vss npn13G2 Nx=1
xqr1k ib rbase remit vss npn13G2 Nx=1
xqr1l ib rbase remit vss npn13G2 Nx=1
xqr1m ib rbase remit vss npn13G2 Nx=1
xqr1n ib rbase remit vss npn13G2 Nx=1
xqr1o ib rbase remit vss npn13G2 Nx=1
xqr1p ib rbase remit vss npn13G2 Nx=1
xrbr1 ib rbase vss rppd w=1u l=7.4u
xrer1 remit vss vss rsil w=2u l=2.83u

* load, in series with L1 outside the core
* 420 ohm drops 0.31 V, which leaves Vcb of q1 at -0.14 V at slow_cold
xr1 vddf peak vss rppd w=2u l=2.97u
.ends hohband_input
