* sampler: TSPC flip-flop on STARTSTOP, clocked by its code buffer, and the hit latch
* d is inverted ahead of the first stage, so that with d low the precharged node y holds
* and nothing but the clock gates toggles

.subckt sampler clk d rstn hit vdd vss

* d inverter; xpd is long to delay the first stage on a falling d by as much as the clocked
* pull-up delays it on a rising d, so that with 100 ps edges at d the window that the latches
* read is as long as STARTSTOP; with slower edges the two differ
xpd dn d vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.42
xnd dn d vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15

* first stage, transparent while clk is low
xp1 a dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
xp2 x clk a vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
xn1 x dn vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15

* precharged stage, evaluated on the rising clk edge; rstn holds y high
xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpr y rstn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn2 y x b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn3 b clk c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnr c rstn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* flip-flop output, high while clk is high after a sampled 1
xpq q y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnq q y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* hit latch: hn = not (rstn and (q or hit)), clear dominates
xpl1 hn rstn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpl2 e hit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpl3 hn q e vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnl1 hn q f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnl2 hn hit f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnl3 f rstn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xph hit hn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnh hit hn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends
