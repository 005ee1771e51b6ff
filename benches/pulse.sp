hohband power-up, quiet window and pulse response
.include benches/fixture.sp

* supply, reference and trim pins ramp together over 100 ns
* The transient starts from each ramp's value at 0, while the ac run below takes the dc values.
vsup sup 0 dc {vdd} pwl(0 0 100n {vdd})
iref vss irefpin dc {iref} pwl(0 0 100n {iref})
viref irefpin ibias 0
vtrim2 trimsrc2 vss dc {vdd*floor(trim/4)} pwl(0 0 100n {vdd*floor(trim/4)})
vtrim1 trimsrc1 vss dc {vdd*(floor(trim/2)-2*floor(trim/4))} pwl(0 0 100n {vdd*(floor(trim/2)-2*floor(trim/4))})
vtrim0 trimsrc0 vss dc {vdd*(trim-2*floor(trim/2))} pwl(0 0 100n {vdd*(trim-2*floor(trim/2))})

* gaussian pulse at 4.6 GHz, 3 GHz wide at -10 dB as uwb bandwidth is defined (sigma 161 ps),
* 1 mV incident peak at 750 ns
bsrc src 0 v = 2m*exp(-0.5*((time-750n)/161p)^2)*cos(2*pi*4.6g*(time-750n))
vlinear src srclinear dc 0 ac 2
rsrc srclinear rfin 50
rload rfout vss 50

* steps of up to 150 ps, and under 6 ps from 746 to 756 ns around the pulse
* With trapezoidal integration an unstable pole stays unstable at any step, so the coarse step
* cannot hide an oscillation. Above about 150 ps, trapezoidal ringing of a few uV raises quiet_db.
* ngspice takes one maximum step for the whole run, so vpace puts a corner every 10 ps around the
* pulse and the solver lands on each one.
vpace pace 0 pulse(0 1 746n 10p 10p 10p 40p 250)
.tran 10p 770n 0 150p

.control
run
let isup = -i(vsup)
let absout = abs(v(rfout) - v(vss))
let vpin = v(vdd) - v(vss)

* final current and power
* The final window sits well after the bias has settled at every corner. The run stops if the
* current strays by a quarter of the 1% band inside it, because the final value would then be off.
meas tran isup_final avg isup from=600n to=700n
meas tran vpin_final avg vpin from=600n to=700n
let pref = (v(ibias) - v(vss))*i(viref)
meas tran pibias avg pref from=600n to=700n
let power_mw = 1e3*(isup_final*vpin_final + pibias)
let deviation = abs(isup - isup_final)/isup_final
meas tran final_deviation max deviation from=600n to=700n
if final_deviation >= 0.0025
  echo error: the supply current is not settled from 600 to 700 ns
  quit 1
end

* settling, from the last time the supply current leaves 1% of its final value
* a current that settles within the ramp counts as 0
meas tran settle_time when deviation=0.01 cross=last from=0 to=700n
let settle_ns = 1e9*(settle_time - 100n)
if settle_ns < 0
  let settle_ns = 0
end

* quiet from the settling time up to the pulse
let quiet_start = 100n + 1e-9*settle_ns
meas tran quiet_peak max absout from=$&quiet_start to=740n
meas tran pulse_peak max absout from=740n to=770n
let quiet_db = db(quiet_peak/pulse_peak)
let gain_db = db(pulse_peak/1m)
print gain_db power_mw quiet_db settle_ns

* the same pulse through S21 at the settled operating point, taken as linear
* The pulse's spectrum is summed from 0.1 to 9.6 GHz in 50 MHz steps, so its response repeats every
* 20 ns, and the peak is searched from 0.5 ns before to 3 ns after the pulse's centre in 2 ps steps.
* Its gap to gain_db shows compression, while the gap between gain_db and S21 at 4.6 GHz is linear.
ac lin 191 0.1g 9.6g
let response = v(rfout) - v(vss)
let f = real(frequency)
let df = f[1] - f[0]
let sigma = 161p
let spectrum = 1m*sigma*sqrt(2*pi)/2*(exp(-2*pi*pi*sigma*sigma*(f - 4.6g)^2) + exp(-2*pi*pi*sigma*sigma*(f + 4.6g)^2))
let product = response*spectrum
let linear_peak = 0
let t = -0.5n
while t < 3n
  let sample = abs(2*df*length(f)*mean(real(product*exp(j(2*pi*f*t)))))
  if sample > linear_peak
    let linear_peak = sample
  end
  let t = t + 2p
end
let linear_gain_db = db(linear_peak/1m)
let gain_gap_db = linear_gain_db - tran1.gain_db
print linear_gain_db gain_gap_db

* quiet window with the ground bonds coupled by 0.3
* Each setting powers up again and stops before the pulse, and its quiet peak is taken against
* the pulse peak of the packaged run above.
alterparam kbond = 0.3
reset
tran 10p 740n 0 150p
let isup = -i(vsup)
let absout = abs(v(rfout) - v(vss))
meas tran isup_final avg isup from=600n to=700n
let deviation = abs(isup - isup_final)/isup_final
meas tran final_deviation max deviation from=600n to=700n
if final_deviation >= 0.0025
  echo error: the supply current is not settled from 600 to 700 ns with the bonds coupled
  quit 1
end
meas tran settle_time when deviation=0.01 cross=last from=0 to=700n
if settle_time < 100n
  let settle_time = 100n
end
meas tran quiet_peak max absout from=$&settle_time to=740n
let quiet_coupled_ground_db = db(quiet_peak/tran1.pulse_peak)
print quiet_coupled_ground_db

* quiet window with ideal grounds and the packaged supply
alterparam kbond = 0
reset
alter rvss = 1u
alter lvss = 1f
alter rvssrf = 1u
alter lvssrf = 1f
tran 10p 740n 0 150p
let isup = -i(vsup)
let absout = abs(v(rfout) - v(vss))
meas tran isup_final avg isup from=600n to=700n
let deviation = abs(isup - isup_final)/isup_final
meas tran final_deviation max deviation from=600n to=700n
if final_deviation >= 0.0025
  echo error: the supply current is not settled from 600 to 700 ns with ideal grounds
  quit 1
end
meas tran settle_time when deviation=0.01 cross=last from=0 to=700n
if settle_time < 100n
  let settle_time = 100n
end
meas tran quiet_peak max absout from=$&settle_time to=740n
let quiet_ideal_ground_db = db(quiet_peak/tran1.pulse_peak)
print quiet_ideal_ground_db
.endc
.end
