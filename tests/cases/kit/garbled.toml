name = "sky130A"
vdd_v = 1.8
[models.mos
tt = []

[layout]
delay_factor = 1.55
charge_factor = 1.38
cell_um2_per_um = 2.97
resistor_pitch_um = 1.65
resistor_head_um = 2.0
