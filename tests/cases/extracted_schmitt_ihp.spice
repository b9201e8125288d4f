* a cut-down netlist in the form of Magic's R and C extraction of the IHP cell, for paver.predict: the pieces of
* a net carry the net's name before a double underscore, unlabelled nets are named by place, and two shorted
* dummy units sit on vss
.subckt schmitt in out vdd vss
X0 vdd__label2xt9 a__label4xt4 m__label5xt3 vdd__label2xt0 sg13_hv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=3u
X1 vss__label3xt12 a__label4xt3 m__label5xt5 vss__label3xt11 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=3u
X2 m__label5xt1 a__label4xt2 vdd__label2xt1 vdd__label2xt0 sg13_hv_pmos w=1.5u l=3u
X3 m__label5xt6 a__label4xt1 vss__label3xt2 vss__label3xt11 sg13_hv_nmos w=1u l=3u
X4 vss__label3xt5 m__label5xt9 out__label1xt0 vss__label3xt4 sg13_hv_nmos w=3u l=0.45u
X5 vdd__label2xt2 m__label5xt13 out__label1xt5 vdd__label2xt0 sg13_hv_pmos w=7.5u l=0.4u
X6 a__label4xt0 in__label0xt0 vss__label3xt10 rhigh l=19.45u w=1.41u b=0
X7 a__label4xt9 r2_1 vss__label3xt0 rhigh l=19.45u w=1.41u b=0
X8 net_4_72_n4_73 r2_1__a_944_n946t0 vss__label3xt17 rhigh l=19.45u w=1.41u b=0
X9 net_4_72_n4_73__a_1848_n4922t0 net_9_24_n24_61 vss__label3xt17 rhigh l=19.45u w=1.41u b=0
X10 out__label1xt8 net_9_24_n24_61__a_492_n4922t0 vss__label3xt18 rhigh l=19.45u w=1.41u b=0
X11 vss__label3xt15 vss__label3xt16 vss__label3xt14 rhigh l=19.45u w=1.41u b=0
X12 vss__label3xt20 vss__label3xt21 vss__label3xt19 rhigh l=19.45u w=1.41u b=0
R0 a__label4xt0 a__label4xt9 12.5
R1 out__label1xt8 out__label1xt0 20.1
C0 a__label4xt0 vss 1.2f
.ends schmitt
