* stand-in trigger from ideal elements, for tests of the benches alone
* low and drop set how far out stays from its rails, lift raises node a by a fixed offset,
* and tau is the time constant of node m
.param low=0 drop=0 lift=0 tau=1p
.subckt schmitt in out vdd vss
r1 in a0 20k
r2 a0 out 80k
va a a0 {lift}
bm mi vss v = v(vdd) / (1 + exp(200 * (v(a0) - v(vdd) / 2)))
rm mi m 10k
cm m vss {tau / 10k}
bout out vss v = {low} + (v(vdd) - {low} - {drop}) / (1 + exp(-200 * (v(vdd) / 2 - v(m))))
.ends schmitt
