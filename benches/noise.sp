hohband noise figure, 3.1 to 6.1 GHz
.include benches/fixture.sp

vsup sup 0 {vdd}
iref vss ibias {iref}
vtrim2 trimsrc2 vss {vdd*floor(trim/4)}
vtrim1 trimsrc1 vss {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trimsrc0 vss {vdd*(trim-2*floor(trim/2))}

* source at 290 K at every corner
* the temp of a plain resistor is read as an offset from tnom (27 C), so -10.15 gives 16.85 C
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 temp=-10.15
rload rfout vss 50 noisy=0

.control
op
* collector currents from l1, lp and lc, which carry nothing else at dc and keep their names after extraction
let ic1_ma = 1e3*i(l.xdut.xl1.lcoil)
let ic2_ma = 1e3*i(l.xdut.xlp.lcoil)
let ic3_ma = 1e3*i(l.xdut.xlc.lcoil)
print ic1_ma ic2_ma ic3_ma

* 50 MHz steps, index 18 is 4 GHz
noise v(rfout,vss) vsrc lin 61 3.1g 6.1g 1
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max_db = vecmax(nf)
let nf_4g_db = nf[18]
print nf_max_db nf_4g_db
.endc
.end
