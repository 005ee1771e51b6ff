hohband one tone at 4.6 GHz, swept from -45 to -22.5 dBm against -62 dBm
.include benches/fixture.sp

vsup sup 0 {vdd}
iref vss ibias {iref}
vtrim2 trimsrc2 vss {vdd*floor(trim/4)}
vtrim1 trimsrc1 vss {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trimsrc0 vss {vdd*(trim-2*floor(trim/2))}

* the tone of the compression bench, stepped by alterparam below
.param pin_dbm=-32
.param vtone={2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))}
vtone src 0 dc 0 sin(0 {vtone} 4.6g)
rsrc src rfin 50
rload rfout vss 50

.option reltol=1e-4
.save v(rfout) v(vss) v(src)

* The bias shift at -22.5 dBm is larger and slower than at -32 dBm, so the window opens after 40 ns,
* where the gain is within 0.01 dB of its value at 90 ns on the schematic at tt.
.tran 5p 50n 40n 5p

* one window of 10 ns per level, 46 periods, read by sweeps/compression.py
* -62 dBm is the small-signal level of the compression bench
* As in the compression bench, linearize reads the source and the output about 0.02 dB low, so the gains
* are kept and the levels, and the 1 dB point with them, read that much low.
.control
set wr_singlescale
set wr_vecnames
let windows = 0
foreach level -62 -45 -42.5 -40 -37.5 -35 -32.5 -30 -27.5 -25 -22.5
  let windows = windows + 1
  alterparam pin_dbm = $level
  reset
  let stop = 0
  run
  let stop = time[length(time) - 1]
  if stop < 49.99n
    echo error: the run at $level dBm ended before 50 ns
    quit 1
  end
  linearize v(rfout) v(vss) v(src)
  let output = v(rfout) - v(vss)
  wrdata full{$&windows}.txt output v(src)
  destroy all
end
print windows
.endc
.end
