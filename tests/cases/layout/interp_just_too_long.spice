* interp: interpolation pair, two equal high-resistance poly resistors
.subckt interp a mid b vss
xra a mid vss sky130_fd_pr__res_high_po_0p35 l=10
xrb mid b vss sky130_fd_pr__res_high_po_0p35 l=10
.ends
