* shifter: code level shifter from vctrl into vdd, with its output buffer

* the code node sees only the gate of the first minimum inverter, and the second
* inverter gives the complementary drive, which keeps the latch from kicking back
* into in. Each latch side has a long pmos in series whose gate follows that
* side's pull-down. It starves the contention while the pull-down switches, so a
* weak vctrl-level pull-down can flip the latch down to vctrl 0.75 v.

.subckt shifter in out vctrl vdd vss

* input side on vctrl
xp1 lown in vctrl vctrl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn1 lown in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2 lowp lown vctrl vctrl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn2 lowp lown vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* latch on vdd
xnn highn lowp vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
xnp highp lown vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
xln highp lowp stackn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
xlp highp lown stackp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
xcn stackn highp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xcp stackp highn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* buffer, out rises with in
xpo out highn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xno out highn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
