* shifter without its vctrl port

.subckt shifter in out vdd vss
xpo out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xno out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
