* series: half a pair resistor, ahead of every even code
.subckt series a b vss
xr a b vss sky130_fd_pr__res_high_po_0p35 l=9.95
.ends
