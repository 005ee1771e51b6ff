hohband noise figure, 3.1 to 6.1 GHz
.include benches/fixture.sp

vsup sup 0 {vdd}
iref 0 ibias {iref}
vtrim2 trimsrc2 0 {vdd*floor(trim/4)}
vtrim1 trimsrc1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trimsrc0 0 {vdd*(trim-2*floor(trim/2))}

* source at 290 K at every corner
* the temp of a plain resistor is read as an offset from tnom (27 C), so -10.15 gives 16.85 C
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 temp=-10.15
rload rfout 0 50 noisy=0

.control
op
let ic1_ma = 1e3*(@q.xdut.xcore.xin.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xin.xq1b.qnpn13g2[ic])
let ic2_ma = 1e3*@q.xdut.xcore.xgain.xq2.qnpn13g2[ic]
let ic3_ma = 1e3*(@q.xdut.xcore.xout.xq3a.qnpn13g2[ic] + @q.xdut.xcore.xout.xq3b.qnpn13g2[ic] + @q.xdut.xcore.xout.xq3c.qnpn13g2[ic] + @q.xdut.xcore.xout.xq3d.qnpn13g2[ic])
print ic1_ma ic2_ma ic3_ma

* 50 MHz steps, index 18 is 4 GHz
noise v(rfout) vsrc lin 61 3.1g 6.1g 1
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max_db = vecmax(nf)
let nf_4g_db = nf[18]
print nf_max_db nf_4g_db

* shares of the noise factor, integrated over the band, against the source's own
* the total that ngspice gives an osdi resistor is wrong, so its thermal parts are summed
setplot noise2
let source = onoise_total_rsrc^2
let share_q1 = (onoise_total_q.xdut.xcore.xin.xq1a.qnpn13g2^2 + onoise_total_q.xdut.xcore.xin.xq1b.qnpn13g2^2)/source
let share_r1 = ("onoise_total_n.xdut.xcore.xin.xr1.nr1_body thermal noise"^2 + "onoise_total_n.xdut.xcore.xin.xr1.nr1_end 1 resistance thermal noise"^2 + "onoise_total_n.xdut.xcore.xin.xr1.nr1_end 2 resistance thermal noise"^2)/source
let share_le = onoise_total_r.xdut.xle.rcoil^2/source
let share_q2 = (onoise_total_q.xdut.xcore.xgain.xq2.qnpn13g2^2)/source
let share_rb2 = ("onoise_total_n.xdut.xcore.xgain.xrb2.nr1_body thermal noise"^2 + "onoise_total_n.xdut.xcore.xgain.xrb2.nr1_end 1 resistance thermal noise"^2 + "onoise_total_n.xdut.xcore.xgain.xrb2.nr1_end 2 resistance thermal noise"^2)/source
let share_re2 = ("onoise_total_n.xdut.xcore.xgain.xre2.nr1_body thermal noise"^2 + "onoise_total_n.xdut.xcore.xgain.xre2.nr1_end 1 resistance thermal noise"^2 + "onoise_total_n.xdut.xcore.xgain.xre2.nr1_end 2 resistance thermal noise"^2)/source
let share_r2 = ("onoise_total_n.xdut.xcore.xgain.xr2.nr1_body thermal noise"^2 + "onoise_total_n.xdut.xcore.xgain.xr2.nr1_end 1 resistance thermal noise"^2 + "onoise_total_n.xdut.xcore.xgain.xr2.nr1_end 2 resistance thermal noise"^2)/source
let share_q3 = (onoise_total_q.xdut.xcore.xout.xq3a.qnpn13g2^2 + onoise_total_q.xdut.xcore.xout.xq3b.qnpn13g2^2 + onoise_total_q.xdut.xcore.xout.xq3c.qnpn13g2^2 + onoise_total_q.xdut.xcore.xout.xq3d.qnpn13g2^2)/source
let share_rfb = ("onoise_total_n.xdut.xcore.xout.xrfb.nr1_body thermal noise"^2 + "onoise_total_n.xdut.xcore.xout.xrfb.nr1_end 1 resistance thermal noise"^2 + "onoise_total_n.xdut.xcore.xout.xrfb.nr1_end 2 resistance thermal noise"^2)/source
let share_rb3 = ("onoise_total_n.xdut.xcore.xout.xrb3.nr1_body thermal noise"^2 + "onoise_total_n.xdut.xcore.xout.xrb3.nr1_end 1 resistance thermal noise"^2 + "onoise_total_n.xdut.xcore.xout.xrb3.nr1_end 2 resistance thermal noise"^2)/source
let share_total = onoise_total^2/source - 1
print share_q1 share_r1 share_le share_q2 share_rb2 share_re2 share_r2 share_q3 share_rfb share_rb3 share_total
.endc
.end
