name = "ihp-sg13g2"
title = "IHP SG13G2"
vdd_v = 1.2
grid_um = 0.005
size_suffix = "u"

[ngspice]
init = []
osdi = ["ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi", "ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi"]

[models.mos]
tt = ["ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt", "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt"]
ss = ["ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss", "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss"]
ff = ["ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff", "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff"]
mismatch = ["ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch", "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch"]

[models.passives]
typical = ["ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ", "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ"]
high = ["ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs", "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs"]
low = ["ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs", "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs"]
in_mos = false

[devices.nmos]
name = "sg13_lv_nmos"
l_min_um = 0.13
w_min_um = 0.15
w_max_um = 100.0
v_max = 1.32

[devices.pmos]
name = "sg13_lv_pmos"
l_min_um = 0.13
w_min_um = 0.15
v_max = 1.32

[devices.nmos_thick]
name = "sg13_hv_nmos"
l_min_um = 0.45
w_min_um = 0.3
v_max = 3.6

[devices.pmos_thick]
name = "sg13_hv_pmos"
l_min_um = 0.4
w_min_um = 0.3
v_max = 3.6

[devices.resistor]
name = "rppd"
w_um = 0.5
fixed_width = false
l_min_um = 0.5

[devices.mim]
name = "cap_cmim"
density_ff_um2 = 1.5
side_min_um = 1.14
substrate_pin = false

[regulator]
limiter_v = 1.28
rating_v = 1.32

[layout]
delay_factor = 1.55
charge_factor = 1.38
cell_um2_per_um = 2.97
resistor_pitch_um = 1.65
resistor_head_um = 2.0

[code_load.input]
wp_um = 0.6
lp_um = 0.13
wn_um = 1.5
ln_um = 0.175

[code_load.second]
wp_um = 1.5
lp_um = 0.13
wn_um = 0.42
ln_um = 0.13

[code_load.wiring]
tap_ff = 4.74
even_ff = 3.66
odd_ff = 5.62
