* hohband_output: shunt-feedback output stage
.subckt hohband_output in collector rfout ib vdd vss

* input coupling
* 1 pF, a high-pass near 1.5 GHz with the input of q3, so the output stage draws little supply
* current below the band, where the package resonates; its input is high enough in the band that
* 5 pF gained under 0.1 dB
xcc2 in base cap_cmim w=25.8u l=25.8u $ bottom plate on the base

* output transistor, 16 emitters in four instances
xq3a collector base e3a vss npn13G2 Nx=4
xq3b collector base e3b vss npn13G2 Nx=4
xq3c collector base e3c vss npn13G2 Nx=4
xq3d collector base e3d vss npn13G2 Nx=4

* Each instance has its own 20 ohm emitter resistor. It halves gm, because 5 mA undegenerated
* gives about twice the wanted transimpedance, and it ballasts the four instances thermally.
xre3a e3a vss vss rsil w=4u l=10u
xre3b e3b vss vss rsil w=4u l=10u
xre3c e3c vss vss rsil w=4u l=10u
xre3d e3d vss vss rsil w=4u l=10u

* shunt feedback
xrfb collector feedback vss rppd w=4u l=2.2u $ 160 ohm, rppd for its low tempco, sets 80 ohm transimpedance
xcfb base feedback cap_cmim w=36.5u l=36.5u $ 2 pf, dc block, 26 ohm at 3.1 ghz

* reference transistor
xqr3 ib baseref eref vss npn13G2 Nx=1 $ 1:16 to q3, 312.5 ua for 5 ma
xrer eref vss vss rsil w=1u l=10u $ 78 ohm, one quarter of the width of each q3 resistor

* base feeds
xrb3 ib base vss rppd w=1u l=1u $ 330 ohm, loses 10% of the signal current
* Rbr is 16 x Rb3 plus 2.7 kohm. The surplus drop of the reference base current raises the
* q3 bias by 17/beta, which cancels the base currents that q3 and qr3 take from i3.
xrbr ib baseref vss rppd w=0.5u l=15.3u $ 8 kohm
xcbyp ib vss cap_cmim w=51.6u l=51.6u $ 4 pf, grounds the bias node across the band

* output coupling
xcout collector rfout cap_cmim w=40.8u l=40.8u $ 2.5 pf, keeps vdd ripple through lc below -22 db at 100 mhz, bottom plate on rfout

.ends hohband_output
