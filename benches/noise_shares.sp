hohband shares of the noise factor by device, 3.1 to 6.1 GHz
.include benches/fixture.sp

vsup sup 0 {vdd}
iref vss ibias {iref}
vtrim2 trimsrc2 vss {vdd*floor(trim/4)}
vtrim1 trimsrc1 vss {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trimsrc0 vss {vdd*(trim-2*floor(trim/2))}

* source at 290 K at every corner, as in the noise bench
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 temp=-10.15
rload rfout vss 50 noisy=0

.control
op
let ic1_ma = 1e3*i(l.xdut.xl1.lcoil)
let ic2_ma = 1e3*i(l.xdut.xlp.lcoil)
let ic3_ma = 1e3*i(l.xdut.xlc.lcoil)
print ic1_ma ic2_ma ic3_ma

* every device's output noise over the band, grouped by sweeps/noise_shares.py
noise v(rfout,vss) vsrc lin 61 3.1g 6.1g 1
setplot noise2
print all > noise_totals.txt
.endc
.end
