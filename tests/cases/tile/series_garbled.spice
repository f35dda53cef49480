* series resistor whose port list has lost a bracket

.subckt series a b) vss
xr1 a b vss sky130_fd_pr__res_high_po_0p35 l=2
.ends
