* shifter: code level shifter from vctrl into vdd, with its output buffer

* the code node sees only the first inverter, and the second inverter gives the
* complementary drive, which keeps the latch from kicking back into in. Most of the
* spread of the rising delay is the threshold of xn1, which takes the largest gate
* area the code node can carry. Keep xp1 at the minimum length, because a longer
* pmos cannot lift lown at vctrl 0.75 v and ss_cold. Each latch side has a pmos in
* series whose gate follows that side's pull-down, which weakens the contention
* near lock.

.subckt shifter in out vctrl vdd vss

* input side on vctrl
xp1 lown in vctrl vctrl sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
xn1 lown in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.2
xp2 lowp lown vctrl vctrl sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xn2 lowp lown vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* latch on vdd
xnn highn lowp vss vss sky130_fd_pr__nfet_01v8 w=1 l=
xnp highp lown vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xln highn lowp stackn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xlp highp lown stackp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
xcn stackn highp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xcp stackp highn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* buffer, out rises with in
xpo out highn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xno out highn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
