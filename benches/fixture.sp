* the chip around hohband, shared by every bench
* each bench adds the supply source on sup, the reference source into ibias, the trim sources on
* trimsrc2..0, the rf source on rfin and the 50 ohm at rfout
.include cells/hohband_coil.sp
.include cells/hohband_core.sp
.include cells/hohband.sp

xdut rfin rfout vdd vss vssrf ibias trim2 trim1 trim0 hohband

* One mismatch sample at fast_hot lost its operating point with the default gmin (the HBT self-heating
* got a NaN temperature and the transient fallback failed), while 1e-14 S beside each junction finds it.
.option gmin=1e-14

* package, reference and trim pins, shared with the model's decks
.include benches/chip.sp

* pad and protection on rfin, mixer input on rfout
cpad rfin vssrf 100f
cmixer rfout vss 150f
