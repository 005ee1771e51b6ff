hohband fast edges at the pad
.include benches/fixture.sp

vsup sup 0 {vdd}
iref vss ibias {iref}
vtrim2 trimsrc2 vss {vdd*floor(trim/4)}
vtrim1 trimsrc1 vss {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trimsrc0 vss {vdd*(trim-2*floor(trim/2))}

* what a pad clamp lets through, 4 V with 200 ps edges from 5 ohm
* a positive pulse, then a negative one, each 5 ns long and followed by 6 ns to recover
vstep src 0 pwl(0 0 1n 0 1.2n 4 6n 4 6.2n 0 12n 0 13n 0 13.2n -4 18n -4 18.2n 0)
rsrc src rfin 5
rload rfout vss 50

* gear and a tighter reltol, because the clamps stall the default integration at 85 C
.option method=gear reltol=1e-4
.tran 5p 24n 0 5p

.control
run
* qbase is the base of q1, a net of the core's own that the extracted netlist keeps by its name
let reverse_eb = v(xdut.emit) - v(xdut.xcore.qbase)
let n1 = v(xdut.n1) - v(vss)
meas tran edge_reverse_eb_pos max reverse_eb from=0 to=12n
meas tran edge_reverse_eb_neg max reverse_eb from=12n to=24n
meas tran edge_n1_min_pos min n1 from=0 to=12n
meas tran edge_n1_min_neg min n1 from=12n to=24n
let edge_reverse_eb_v = max(edge_reverse_eb_pos, edge_reverse_eb_neg)
let edge_n1_min_v = min(edge_n1_min_pos, edge_n1_min_neg)
print edge_reverse_eb_v edge_n1_min_v
.endc
.end
