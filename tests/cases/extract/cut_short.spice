* a schematic cut short, for the extraction cases
.subckt series a b vss
xr a b vss sky130_fd_pr__res_high_po_0p35 l=4.39
+
