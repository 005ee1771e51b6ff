hohband collector current of q1 with the dc resistance of le at half and twice its stated value
.include benches/fixture.sp

vsup sup 0 {vdd}
iref vss ibias {iref}
vtrim2 trimsrc2 vss {vdd*floor(trim/4)}
vtrim1 trimsrc1 vss {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trimsrc0 vss {vdd*(trim-2*floor(trim/2))}

* rf ports terminated
rsrc rfin 0 50
rload rfout vss 50

.control
* le lies outside the core, so its resistor keeps this name on the extracted netlist too
let rdc_nominal = @r.xdut.xle.rdc[resistance]

* ic1 at half and twice the stated resistance of le
alter @r.xdut.xle.rdc[resistance] = 0.5*rdc_nominal
op
let le_half_ic1_ma = 1e3*i(l.xdut.xl1.lcoil)
print le_half_ic1_ma

alter @r.xdut.xle.rdc[resistance] = 2*rdc_nominal
op
let le_double_ic1_ma = 1e3*i(l.xdut.xl1.lcoil)
print le_double_ic1_ma
.endc
.end
