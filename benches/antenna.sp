hohband match and bias with an antenna that shorts rfin to vss at dc
.include benches/fixture.sp

vsup sup 0 {vdd}
iref vss ibias {iref}
vtrim2 trimsrc2 vss {vdd*floor(trim/4)}
vtrim1 trimsrc1 vss {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trimsrc0 vss {vdd*(trim-2*floor(trim/2))}

* antenna or preselect filter with a dc path to vss
lantenna rfin 0 1u
vport1 rfin 0 dc 0 ac 1 portnum 1 z0=50
vport2 rfout vss dc 0 ac 0 portnum 2 z0=50

.control
op
* collector current of q1 from l1, which carries nothing else at dc and keeps its name after extraction
let antenna_ic1_ma = 1e3*i(l.xdut.xl1.lcoil)
print antenna_ic1_ma

sp lin 61 3.1g 6.1g
let antenna_s11_max_db = vecmax(db(s_1_1))
print antenna_s11_max_db
.endc
.end
