hohband power-up, quiet window and pulse response
.include benches/fixture.sp

* supply, reference and trim pins ramp together over 100 ns
vsup sup 0 pwl(0 0 100n {vdd})
iref 0 irefpin pwl(0 0 100n {iref})
viref irefpin ibias 0
vtrim2 trimsrc2 0 pwl(0 0 100n {vdd*floor(trim/4)})
vtrim1 trimsrc1 0 pwl(0 0 100n {vdd*(floor(trim/2)-2*floor(trim/4))})
vtrim0 trimsrc0 0 pwl(0 0 100n {vdd*(trim-2*floor(trim/2))})

* gaussian pulse at 4.6 GHz, 3 GHz wide at -10 dB as uwb bandwidth is defined (sigma 161 ps),
* 1 mV incident peak at 450 ns
bsrc src 0 v = 2m*exp(-0.5*((time-450n)/161p)^2)*cos(2*pi*4.6g*(time-450n))
rsrc src rfin 50
rload rfout 0 50

.tran 10p 470n 0 10p

.control
run
let isup = -i(vsup)
let absout = abs(v(rfout))
meas tran isup_final avg isup from=300n to=400n
meas tran vpin avg v(vdd) from=300n to=400n
let pref = v(ibias)*i(viref)
meas tran pibias avg pref from=300n to=400n
meas tran quiet_peak max absout from=300n to=440n
meas tran pulse_peak max absout from=440n to=470n

* settled once the supply current stays within 1% of its final value
let settle_error = abs(isup - isup_final)/isup_final
meas tran settle_time when settle_error=0.01 fall=last from=100n to=400n
let settle_ns = settle_time*1e9 - 100

let power_mw = 1e3*(isup_final*vpin + pibias)
let quiet_db = db(quiet_peak/pulse_peak)
let gain_db = db(pulse_peak/1m)
print gain_db power_mw quiet_db settle_ns
.endc
.end
