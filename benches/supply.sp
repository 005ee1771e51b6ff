hohband supply ripple, 1 to 100 MHz
.include benches/fixture.sp

* ripple from the supply source, behind the package
vsup sup 0 dc {vdd} ac 1
iref vss ibias {iref}
vtrim2 trimsrc2 vss {vdd*floor(trim/4)}
vtrim1 trimsrc1 vss {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trimsrc0 vss {vdd*(trim-2*floor(trim/2))}

* rf ports terminated
rsrc rfin 0 50
rload rfout vss 50

.control
op
* collector currents from l1, lp and lc, which carry nothing else at dc and keep their names after extraction
let ic1_ma = 1e3*i(l.xdut.xl1.lcoil)
let ic2_ma = 1e3*i(l.xdut.xlp.lcoil)
let ic3_ma = 1e3*i(l.xdut.xlc.lcoil)
print ic1_ma ic2_ma ic3_ma

ac dec 20 1meg 100meg
let psr_max_db = vecmax(db(v(rfout) - v(vss)))
let ripple_n1_db = vecmax(db(v(xdut.n1) - v(vss)))
let ripple_n2_db = vecmax(db(v(xdut.n2) - v(vss)))
let ripple_c3_db = vecmax(db(v(xdut.c3) - v(vss)))
print psr_max_db ripple_n1_db ripple_n2_db ripple_c3_db
.endc
.end
