* stand-ins for every device that the benches probe by name, away from the signal path
* each transistor is diode connected and fed by a vccs on vdd, so its current is known and ramps with vdd
* r1 is brought out so that a case can put it in the signal path
.subckt probe_input r1a r1b vdd vss
gq1a vdd c1a vdd vss 0.25m
xq1a c1a c1a vss vss npn13G2 Nx=8
gq1b vdd c1b vdd vss 0.25m
xq1b c1b c1b vss vss npn13G2 Nx=8
xr1 r1a r1b vss rppd w=2u l=3.6u
.ends probe_input

.subckt probe_gain vdd vss
gq2 vdd c2 vdd vss 0.8333m
xq2 c2 c2 vss vss npn13G2 Nx=4
xrb2 vss vss vss rppd w=1u l=19u
xre2 vss vss vss rsil w=1u l=3.5u
xr2 vss vss vss rppd w=2u l=1.4u
.ends probe_gain

.subckt probe_output vdd vss
gq3 vdd base vdd vss 4.1667m
xq3a base base vss vss npn13G2 Nx=4
xq3b base base vss vss npn13G2 Nx=4
xq3c base base vss vss npn13G2 Nx=4
xq3d base base vss vss npn13G2 Nx=4
xrfb vss vss vss rppd w=4u l=2.2u
xrb3 vss vss vss rppd w=1u l=1u
.ends probe_output

.subckt probe_core r1a r1b vdd vss
xin r1a r1b vdd vss probe_input
xgain vdd vss probe_gain
xout vdd vss probe_output
.ends probe_core
