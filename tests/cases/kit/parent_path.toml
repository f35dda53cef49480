name = "sky130A"
title = "SkyWater SKY130"
vdd_v = 1.8
grid_um = 0.005
# the kit's libraries set scale=1u, so sizes are written in um without a unit
size_suffix = ""

[ngspice]
init = ["set ngbehavior=hsa"]
osdi = []

# each entry is a library and its section, relative to PDK_ROOT
[models.mos]
tt = ["sky130A/libs.tech/combined/sky130.lib.spice tt"]
ss = ["sky130A/libs.tech/combined/sky130.lib.spice ss"]
ff = ["../sky130A/libs.tech/combined/sky130.lib.spice ff"]
mismatch = ["sky130A/libs.tech/combined/sky130.lib.spice tt_mm"]

# the kit pairs its passive corners with typical transistors, and its process
# sections already hold the typical passives
[models.passives]
typical = ["sky130A/libs.tech/combined/sky130.lib.spice tt"]
high = ["sky130A/libs.tech/combined/sky130.lib.spice hh"]
low = ["sky130A/libs.tech/combined/sky130.lib.spice ll"]
in_mos = true

[devices.nmos]
name = "sky130_fd_pr__nfet_01v8"
l_min_um = 0.15
w_min_um = 0.42
v_max = 1.95

[devices.pmos]
name = "sky130_fd_pr__pfet_01v8"
l_min_um = 0.15
w_min_um = 0.42
v_max = 1.95

[devices.nmos_thick]
name = "sky130_fd_pr__nfet_g5v0d10v5"
l_min_um = 0.5
w_min_um = 0.42
v_max = 5.5

[devices.pmos_thick]
name = "sky130_fd_pr__pfet_g5v0d10v5"
l_min_um = 0.5
w_min_um = 0.42
v_max = 5.5

# high-resistance poly of one fixed width; pins a b and substrate
[devices.resistor]
name = "sky130_fd_pr__res_high_po_0p35"
w_um = 0.35
fixed_width = true
l_min_um = 0.5

# pins top and bottom plate
[devices.mim]
name = "sky130_fd_pr__cap_mim_m3_1"
density_ff_um2 = 2.0
side_min_um = 2.0
substrate_pin = false

[regulator]
limiter_v = 1.85
rating_v = 1.95

[layout]
delay_factor = 1.55
charge_factor = 1.38
cell_um2_per_um = 2.97
resistor_pitch_um = 1.65
resistor_head_um = 2.0

[code_load.input]
wp_um = 0.6
lp_um = 0.15
wn_um = 1.5
ln_um = 0.2

[code_load.second]
wp_um = 1.5
lp_um = 0.15
wn_um = 0.42
ln_um = 0.15

[code_load.wiring]
tap_ff = 4.74
even_ff = 3.66
odd_ff = 5.62
