hohband gain compression at 4.6 GHz
.include benches/fixture.sp

vsup sup 0 {vdd}
iref vss ibias {iref}
vtrim2 trimsrc2 vss {vdd*floor(trim/4)}
vtrim1 trimsrc1 vss {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trimsrc0 vss {vdd*(trim-2*floor(trim/2))}

* one tone at 4.6 GHz, its available power stepped by alterparam below
.param pin_dbm=-32
.param vtone={2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))}
vtone src 0 dc 0 sin(0 {vtone} 4.6g)
rsrc src rfin 50
rload rfout vss 50

* The default reltol moved the compression by up to 0.02 dB between steps of 1.25 to 10 ps, so it is
* tightened to 1e-4, where 5 ps is within 0.001 dB of 1.25 ps at no extra cost.
.option reltol=1e-4
.save v(rfout) v(vss) v(src)

* The window opens 25 ns after the tone starts, when the bias shift from rectification at -32 dBm has
* settled to within 0.01 dB of its value at 90 ns on the schematic at tt. It holds 46 periods.
.tran 5p 35n 25n 5p

.control
* level pairs, the target of each mode and a small-signal level 30 dB below it
let target_full = -32
let small_full = -62

foreach mode full
  foreach level small target
    destroy all
    let pin = {$level}_{$mode}
    alterparam pin_dbm = $&pin
    reset

    * Each vector that a figure takes is set in the const plot first, to a value that fails its check, so
    * a run without a plot or a let that fails is caught below. The end is checked before linearize,
    * which fills the whole window from the .tran line whatever the data.
    let stop = 0
    let samples = 0
    let output = 0
    let emf = 0
    let early = 0
    let late = 0
    let drift = 1
    run
    let stop = time[length(time) - 1]
    if stop < 34.99n
      echo error: the run at $&pin dBm ended before 35 ns
      quit 1
    end
    linearize v(rfout) v(vss) v(src)
    let samples = length(time)
    if samples <> 2001
      echo error: the window at $&pin dBm holds $&samples samples, not 2001
      quit 1
    end

    * tone amplitudes over the window and over each half of it
    * The last sample closes the window, so it is left out and the projection is exactly orthogonal.
    * Linearize reads a 4.6 GHz tone about 0.02 dB low at 5 ps, the source and the output alike, so the
    * gains keep none of it and pin_target_full_dbm reads that much below the level set.
    let phase = 2*pi*4.6g*(time[0,1999] - 25n)
    let out = v(rfout)[0,1999] - v(vss)[0,1999]
    let tone = v(src)[0,1999]
    let output = 2*sqrt(mean(out*cos(phase))^2 + mean(out*sin(phase))^2)
    let emf = 2*sqrt(mean(tone*cos(phase))^2 + mean(tone*sin(phase))^2)
    let early = 2*sqrt(mean(out[0,999]*cos(phase[0,999]))^2 + mean(out[0,999]*sin(phase[0,999]))^2)
    let late = 2*sqrt(mean(out[1000,1999]*cos(phase[1000,1999]))^2 + mean(out[1000,1999]*sin(phase[1000,1999]))^2)
    if output > 0 & emf > 0 & early > 0 & late > 0
      let drift = abs(db(late/early))
    else
      echo error: no tone at $&pin dBm
      quit 1
    end

    * A gain that still moves by 0.02 dB between the two halves is not settled, so the run stops.
    if drift > 0.02
      echo error: the gain at $&pin dBm moves by $&drift dB within the window
      quit 1
    end

    set run = $curplot
    setplot const
    let output_{$level}_{$mode} = {$run}.output
    let emf_{$level}_{$mode} = {$run}.emf
  end

  * gains against the incident wave, half of the open-circuit amplitude
  let gain_small_{$mode}_db = db(2*output_small_{$mode}/emf_small_{$mode})
  let gain_target_{$mode}_db = db(2*output_target_{$mode}/emf_target_{$mode})
  let compression_{$mode}_db = gain_small_{$mode}_db - gain_target_{$mode}_db
  let pin_target_{$mode}_dbm = 10*log10((emf_target_{$mode}/2)^2/(2*50)/1e-3)
  print compression_{$mode}_db gain_small_{$mode}_db gain_target_{$mode}_db pin_target_{$mode}_dbm
end
.endc
.end
