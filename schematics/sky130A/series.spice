* series: the resistor ahead of every even code, trimmed so that the midpoint codes cross centred
* at the worst of the three corners (the line bench); a pair resistor is 9.75 um
.subckt series a b vss
xr a b vss sky130_fd_pr__res_high_po_0p35 l=5.95
.ends
