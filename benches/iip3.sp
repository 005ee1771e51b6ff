hohband two-tone intercept at 4.6 GHz
.include benches/fixture.sp

vsup sup 0 {vdd}
iref vss ibias {iref}
vtrim2 trimsrc2 vss {vdd*floor(trim/4)}
vtrim1 trimsrc1 vss {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trimsrc0 vss {vdd*(trim-2*floor(trim/2))}

* two tones at 4.60 and 4.62 GHz, -45 dBm each: 1.778 mV incident, twice that open circuit
.param pin_dbm=-45
.param vtone={2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))}
vtone1 src mid dc 0 sin(0 {vtone} 4.6g)
vtone2 mid 0 dc 0 sin(0 {vtone} 4.62g)
rsrc src rfin 50
rload rfout vss 50

* 50 ns after the tones start, one 50 ns window holds whole periods of every product
.tran 2.5p 100n 50n 2.5p

.control
run
linearize v(rfout) v(vss) v(src) v(mid)
* the last sample closes the window, so it is left out and every bin is exactly orthogonal
let last = length(time) - 2
let phase = 2*pi*(time[0,last] - 50n)
let out = v(rfout)[0,last] - v(vss)[0,last]
let a458 = 2*sqrt(mean(out*cos(4.58g*phase))^2 + mean(out*sin(4.58g*phase))^2)
let a460 = 2*sqrt(mean(out*cos(4.60g*phase))^2 + mean(out*sin(4.60g*phase))^2)
let a462 = 2*sqrt(mean(out*cos(4.62g*phase))^2 + mean(out*sin(4.62g*phase))^2)
let a464 = 2*sqrt(mean(out*cos(4.64g*phase))^2 + mean(out*sin(4.64g*phase))^2)
* available power of one tone, from its open-circuit amplitude
let tone = v(src)[0,last] - v(mid)[0,last]
let emf = 2*sqrt(mean(tone*cos(4.60g*phase))^2 + mean(tone*sin(4.60g*phase))^2)
let pin_dbm = 10*log10((emf/2)^2/(2*50)/1e-3)
let fundamental_db = (db(a460) + db(a462))/2
let im3_db = (db(a458) + db(a464))/2
let iip3_dbm = pin_dbm + (fundamental_db - im3_db)/2
print iip3_dbm pin_dbm fundamental_db im3_db
.endc
.end
