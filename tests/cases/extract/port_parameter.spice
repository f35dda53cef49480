* not a spice deck, for the extraction cases
.subckt series a b vss w=1
.ends
