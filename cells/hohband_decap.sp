* hohband_decap: supply decoupling and the front-rail filter
.subckt hohband_decap vdd vddf vss

* front rail, 30 ohm and 10 pF
* damps the loop through VDD near 1 GHz, and costs about 50 mV at the 1.6 mA of q1 and q2
xrf0 vdd vddf vss rsil w=4u l=15.9u
xcf0a vddf vss cap_cmim w=36.5u l=36.5u
xcf0b vddf vss cap_cmim w=36.5u l=36.5u
xcf0c vddf vss cap_cmim w=36.5u l=36.5u
xcf0d vddf vss cap_cmim w=36.5u l=36.5u
xcf0e vddf vss cap_cmim w=36.5u l=36.5u

* decoupling, 20 pF behind 7 ohm
* The package's 1.5 nH of vdd and vss against 20 pF has a characteristic impedance near 8 ohm. With
* 8 pF of it undamped, the resonance near 0.7 GHz carried twice the output stage's supply current
* through the vss bond, which a coupled vssrf bond brought back under q1.
xrdamp vdd damp vss rsil w=4u l=2.8u
xcdampa damp vss cap_cmim w=36.5u l=36.5u
xcdampb damp vss cap_cmim w=36.5u l=36.5u
xcdampc damp vss cap_cmim w=36.5u l=36.5u
xcdampd damp vss cap_cmim w=36.5u l=36.5u
xcdampe damp vss cap_cmim w=36.5u l=36.5u
xcdampf damp vss cap_cmim w=36.5u l=36.5u
xcdampg damp vss cap_cmim w=36.5u l=36.5u
xcdamph damp vss cap_cmim w=36.5u l=36.5u
xcdampi damp vss cap_cmim w=36.5u l=36.5u
xcdampj damp vss cap_cmim w=36.5u l=36.5u
.ends hohband_decap
