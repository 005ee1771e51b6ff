hohband two tones at 4.6 GHz, swept from -55 to -40 dBm
.include benches/fixture.sp

vsup sup 0 {vdd}
iref vss ibias {iref}
vtrim2 trimsrc2 vss {vdd*floor(trim/4)}
vtrim1 trimsrc1 vss {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trimsrc0 vss {vdd*(trim-2*floor(trim/2))}

* two tones at 4.60 and 4.62 GHz with the source of the two-tone bench, stepped by alterparam below
.param pin_dbm=-45
.param vtone={2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))}
vtone1 src mid dc 0 sin(0 {vtone} 4.6g)
vtone2 mid 0 dc 0 sin(0 {vtone} 4.62g)
rsrc src rfin 50
rload rfout vss 50

.save v(rfout) v(vss) v(src) v(mid)
.tran 2.5p 100n 50n 2.5p

* one window of 50 ns per level, measured and fitted by sweeps/iip3.py
.control
set wr_singlescale
set wr_vecnames
let levels = 0
foreach level -55 -52.5 -50 -47.5 -45 -42.5 -40
  let levels = levels + 1
  alterparam pin_dbm = $level
  reset
  run
  linearize v(rfout) v(vss) v(src) v(mid)
  let output = v(rfout) - v(vss)
  wrdata tones{$&levels}.txt output v(src) v(mid)
  destroy all
end
print levels
.endc
.end
