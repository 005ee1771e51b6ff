* stand-ins for every device that sweeps/noise_shares.py groups by name, away from the signal path
* r1 is brought out so that a case can put it in the signal path
.subckt named_input r1a r1b vss
xq1a vss vss vss vss npn13G2 Nx=8
xq1b vss vss vss vss npn13G2 Nx=8
xr1 r1a r1b vss rppd w=2u l=3.6u
.ends named_input

.subckt named_gain vss
xq2 vss vss vss vss npn13G2 Nx=4
xrb2 vss vss vss rppd w=1u l=19u
xre2 vss vss vss rsil w=1u l=3.5u
xr2 vss vss vss rppd w=2u l=1.4u
.ends named_gain

.subckt named_output vss
xq3a vss vss vss vss npn13G2 Nx=4
xrfb vss vss vss rppd w=4u l=2.2u
xrb3 vss vss vss rppd w=1u l=1u
.ends named_output

.subckt named_core r1a r1b vss
xin r1a r1b vss named_input
xgain vss named_gain
xout vss named_output
.ends named_core
