* schmitt trigger, ihp-sg13g2, written by python -m paver size --kit ihp-sg13g2
.subckt schmitt in out vdd vss

* r1 1 unit, r2 4 units in series
xr1 in a vss rhigh w=2u l=28.12u
xr2a a r2_1 vss rhigh w=2u l=28.12u
xr2b r2_1 r2_2 vss rhigh w=2u l=28.12u
xr2c r2_2 r2_3 vss rhigh w=2u l=28.12u
xr2d r2_3 out vss rhigh w=2u l=28.12u

* inv1
xn1a m a vss vss sg13_hv_nmos w=1u l=3u
xn1b m a vss vss sg13_hv_nmos w=1u l=3u
xp1a m a vdd vdd sg13_hv_pmos w=1.5u l=3u
xp1b m a vdd vdd sg13_hv_pmos w=1.5u l=3u
xp1c m a vdd vdd sg13_hv_pmos w=1.5u l=3u
xp1d m a vdd vdd sg13_hv_pmos w=1.5u l=3u
xp1e m a vdd vdd sg13_hv_pmos w=1.5u l=3u

* inv2
xn2a out m vss vss sg13_hv_nmos w=3u l=0.45u
xn2b out m vss vss sg13_hv_nmos w=3u l=0.45u
xn2c out m vss vss sg13_hv_nmos w=3u l=0.45u
xn2d out m vss vss sg13_hv_nmos w=3u l=0.45u
xp2a out m vdd vdd sg13_hv_pmos w=7.5u l=0.4u
xp2b out m vdd vdd sg13_hv_pmos w=7.5u l=0.4u
xp2c out m vdd vdd sg13_hv_pmos w=7.5u l=0.4u
xp2d out m vdd vdd sg13_hv_pmos w=7.5u l=0.4u
.ends schmitt
