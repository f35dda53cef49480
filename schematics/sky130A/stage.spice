* line devices shared by dcell and dummy; the layout scripts read these sizes

.subckt stage inp inn outp outn vctrl vss
xp1 outp inp vctrl vctrl sky130_fd_pr__pfet_01v8 w=8 l=0.15
xn1 outp inp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xp2 outn inn vctrl vctrl sky130_fd_pr__pfet_01v8 w=8 l=0.15
xn2 outn inn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xc1 outp outn vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15
xc2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15
.ends

.subckt tapdrv in out vctrl vss
xp out in vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4
.ends
