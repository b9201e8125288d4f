* the first-cut sky130 schmitt trigger of commit 1cd4c06 with one INV2 unit of each kind, for the rail check of the
* tran deck, whose 1 ns edges lift m about half a volt over VDD
.subckt schmitt in out vdd vss

* r1 one unit, r2 four units in series
xr1 in a vss sky130_fd_pr__res_xhigh_po w=1.41 l=13.5
xr2a a r2_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=13.5
xr2b r2_1 r2_2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=13.5
xr2c r2_2 r2_3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=13.5
xr2d r2_3 out vss sky130_fd_pr__res_xhigh_po w=1.41 l=13.5

* inv1
xn1a m a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
xn1b m a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
xp1a m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=4
xp1b m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=4
xp1c m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=4
xp1d m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=4
xp1e m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=4

* inv2
xn2a out m vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
xp2a out m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=0.5
.ends schmitt
