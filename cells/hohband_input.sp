* hohband_input: common-base input stage
.subckt hohband_input rfin emit ret base out peak ib vddf vss vssrf

* dc block on the antenna port
* an antenna or filter that shorts rfin to vss would otherwise bypass LE and nearly double Ic of q1
xcin emit rfin cap_cmim w=58u l=58u ; bottom plate on the pad side

* clamps, npn13G2 junctions since the kit's diodes stump the extraction
* emitter to vssrf, 16 emitters for a rising edge and 4 for a falling one
xclp1 emit emit vssrf vss npn13G2 Nx=4
xclp2 emit emit vssrf vss npn13G2 Nx=4
xclp3 emit emit vssrf vss npn13G2 Nx=4
xclp4 emit emit vssrf vss npn13G2 Nx=4
xcln1 vssrf vssrf emit vss npn13G2 Nx=4

* bleed, so a floating antenna cannot charge the pad
xrbleed rfin vssrf vss rppd w=0.5u l=19.5u ; 10 kohm, about 0.01 dB of noise figure

* tie of the two grounds
* The bonds of vss and vssrf and the capacitance between the two grounds on chip (cb1's bottom
* plate, the clamps, the windings of LE) resonate above 17 GHz, where the bond under the base of q1
* made K negative up to 40 GHz. 100 ohm damps it and passes little of the bounce of vss.
xrtie vssrf vss vss rsil w=1u l=13.1u ; 100 ohm

* return of LE, 28 ohm bypassed by 5 pF
* LE's own dc resistance is only 2 ohm and spreads 0.5 to 2 times, too little to degenerate the
* area spread of q1 and too loose to copy. This rsil drops 20 mV at dc and tracks rer1, and the
* bypass leaves about 1 ohm of real part at 6.1 GHz.
xrdeg ret vssrf vss rsil w=4u l=14.75u
xcdeg ret vssrf cap_cmim w=58u l=58u ; bottom plate on vssrf

* common-base array, LE returns the emitters to vssrf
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
xcb1 base vssrf cap_cmim w=60u l=60u ; on vssrf with LE, so a bounce of vss does not drive the emitter against the base
xrb1 ib base vss rppd w=1u l=7.4u

* reference, 16 instances among q1 at its density, 1:1
* Eight gave a sigma of Ic1 of 3.2% on the extracted core, because the area spread of the
* references adds to that of q1 and the pmos mirror adds 1.6% of its own.
* qr1's emitter resistor copies rdeg and the 2 ohm of LE, and rbr1 equals rb1 so the base-current drops match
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
xrer1 remit vss vss rsil w=4u l=15.9u ; 30 ohm

* load, in series with L1 outside the core
* 420 ohm drops 0.31 V, which leaves Vcb of q1 at -0.14 V at slow_cold
xr1 vddf peak vss rppd w=2u l=2.97u
.ends hohband_input
