* schmitt trigger, sky130, written by python -m paver size --kit sky130
.subckt schmitt in out vdd vss

* r1 1 unit, r2 4 units in series
xr1 in a vss sky130_fd_pr__res_xhigh_po w=2.85 l=27.875
xr2a a r2_1 vss sky130_fd_pr__res_xhigh_po w=2.85 l=27.875
xr2b r2_1 r2_2 vss sky130_fd_pr__res_xhigh_po w=2.85 l=27.875
xr2c r2_2 r2_3 vss sky130_fd_pr__res_xhigh_po w=2.85 l=27.875
xr2d r2_3 out vss sky130_fd_pr__res_xhigh_po w=2.85 l=27.875

* inv1
xn1a m a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3.5
xn1b m a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3.5
xp1a m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=3.5
xp1b m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=3.5
xp1c m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=3.5
xp1d m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=3.5
xp1e m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=3.5

* inv2
xn2a out m vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
xn2b out m vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
xn2c out m vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
xn2d out m vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
xp2a out m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=0.5
xp2b out m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=0.5
xp2c out m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=0.5
xp2d out m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=0.5
.ends schmitt
