hohband s-parameters, 0.1 to 20 GHz
.include benches/fixture.sp

vsup sup 0 {vdd}
iref vss ibias {iref}
vtrim2 trimsrc2 vss {vdd*floor(trim/4)}
vtrim1 trimsrc1 vss {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trimsrc0 vss {vdd*(trim-2*floor(trim/2))}

* ports, source dc-coupled, the core blocks dc itself
vport1 rfin 0 dc 0 ac 1 portnum 1 z0=50
vport2 rfout vss dc 0 ac 0 portnum 2 z0=50

.control
op
* collector currents from l1, lp and lc, which carry nothing else at dc and keep their names after extraction
let ic1_ma = 1e3*i(l.xdut.xl1.lcoil)
let ic2_ma = 1e3*i(l.xdut.xlp.lcoil)
let ic3_ma = 1e3*i(l.xdut.xlc.lcoil)
print ic1_ma ic2_ma ic3_ma

* band, 50 MHz steps, index 30 is 4.6 GHz
sp lin 61 3.1g 6.1g
let s21 = db(s_2_1)
let s11 = db(s_1_1)
let s22 = db(s_2_2)
let s21_min_db = vecmin(s21)
let s21_ripple_db = vecmax(s21) - vecmin(s21)
let s11_max_db = vecmax(s11)
let s22_max_db = vecmax(s22)
let s21_4g6_db = s21[30]
print s21_min_db s21_ripple_db s11_max_db s22_max_db s21_4g6_db
let s21_packaged = s21

* stability, 0.1 to 20 GHz
sp dec 50 0.1g 20g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let b1 = 1 + mag(s_1_1)^2 - mag(s_2_2)^2 - mag(delta)^2
let k_min = vecmin(k)
let b1_min = vecmin(b1)
print k_min b1_min

* stage gains against the incident wave of 0.5 V
ac lin 61 3.1g 6.1g
let gain_n1_4g6_db = db((v(xdut.n1)[30]-v(vss)[30])/0.5)
let gain_n2_4g6_db = db((v(xdut.n2)[30]-v(vss)[30])/0.5)
let gain_c3_4g6_db = db((v(xdut.c3)[30]-v(vss)[30])/0.5)
print gain_n1_4g6_db gain_n2_4g6_db gain_c3_4g6_db

* the same band with an ideal supply, to show the package closes no loop
alter rpkg = 1u
alter lpkg = 1f
sp lin 61 3.1g 6.1g
let ideal_vdd_s21_delta_db = vecmax(abs(db(s_2_1) - sp1.s21_packaged))
print ideal_vdd_s21_delta_db

* stability with ideal grounds and the packaged supply
alter rpkg = 0.5
alter lpkg = 1n
alter rvss = 1u
alter lvss = 1f
alter rvssrf = 1u
alter lvssrf = 1f
sp dec 50 0.1g 20g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let b1 = 1 + mag(s_1_1)^2 - mag(s_2_2)^2 - mag(delta)^2
let k_min_ideal_ground = vecmin(k)
let b1_min_ideal_ground = vecmin(b1)
print k_min_ideal_ground b1_min_ideal_ground

* stability with the two ground bonds coupled by 0.3
alterparam kbond = 0.3
reset
sp dec 50 0.1g 20g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let b1 = 1 + mag(s_1_1)^2 - mag(s_2_2)^2 - mag(delta)^2
let k_min_coupled_ground = vecmin(k)
let b1_min_coupled_ground = vecmin(b1)
print k_min_coupled_ground b1_min_coupled_ground
.endc
.end
