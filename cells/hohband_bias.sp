* hohband_bias: trimmed sg13_lv current mirror for the reference HBTs
.subckt hohband_bias ibias trim2 trim1 trim0 i1 i2 i3 vdd vss

* input diode, 16 units of 3.125 uA
* The cascodes take their gate from ibias and run in weak inversion, so every mirror drain
* settles at 0.2 to 0.3 V, the same in the input and in each leg, and the ratio holds at any supply.
xmn0 d0 ibias vss vss sg13_lv_nmos w=16u l=4u ng=16 ; unit 1u/4u, moderate inversion, 4 um^2 for matching
xms0 s0 vdd d0 vss sg13_lv_nmos w=16u l=0.13u ng=16 ; replica of the trim switches
xmc0 ibias ibias s0 vss sg13_lv_nmos w=64u l=0.5u ng=16 ; unit 4u/0.5u, small gate area for a fast start

* fixed leg, 12 units of 6.25 uA
* Each leg unit is two input fingers, so the pmos diode runs at 100 uA and its gate settles in half the time.
xmn12 d12 ibias vss vss sg13_lv_nmos w=24u l=4u ng=24
xms12 s12 vdd d12 vss sg13_lv_nmos w=24u l=0.13u ng=24 ; always on, matches the switched legs
xmc12 pgate ibias s12 vss sg13_lv_nmos w=96u l=0.5u ng=24

* trim legs, 1, 2 and 4 units
xmn1 d1 ibias vss vss sg13_lv_nmos w=2u l=4u ng=2
xms1 s1 trim0 d1 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; gate fully on at vdd, a few mV drop
xmc1 pgate ibias s1 vss sg13_lv_nmos w=8u l=0.5u ng=2
xmn2 d2 ibias vss vss sg13_lv_nmos w=4u l=4u ng=4
xms2 s2 trim1 d2 vss sg13_lv_nmos w=4u l=0.13u ng=4
xmc2 pgate ibias s2 vss sg13_lv_nmos w=16u l=0.5u ng=4
xmn4 d4 ibias vss vss sg13_lv_nmos w=8u l=4u ng=8
xms4 s4 trim2 d4 vss sg13_lv_nmos w=8u l=0.13u ng=8
xmc4 pgate ibias s4 vss sg13_lv_nmos w=32u l=0.5u ng=8

* pmos diode, 8 units of 12.5 uA
* The resistor drops about 0.16 V, so the diode works near 0.3 V of drain voltage, the middle
* of the outputs' range (0.15 to 0.24 V at slow_cold, 0.5 to 0.6 V at fast_hot).
xmp0 x0 pgate vdd vdd sg13_lv_pmos w=200u l=1u ng=16 ; unit 25u/1u, vdsat under 0.1 V, 1 um keeps the gate small for a fast start
xrd pgate x0 vss rppd w=1u l=5.92u ; 1.6 kohm

* outputs
xmp1 i1 pgate vdd vdd sg13_lv_pmos w=1450u l=1u ng=116 ; 58 units, 725 uA
xmp2 i2 pgate vdd vdd sg13_lv_pmos w=1000u l=1u ng=80 ; 40 units, 500 uA
xmp3 i3 pgate vdd vdd sg13_lv_pmos w=625u l=1u ng=50 ; 25 units, 312.5 uA

.ends hohband_bias
