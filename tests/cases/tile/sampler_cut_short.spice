* sampler that stops before its .ends

.subckt sampler clk d rstn hit vdd vss
xn1 hit d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 hit rstn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
