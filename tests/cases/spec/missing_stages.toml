name = "tof64"

[reference]
frequency_mhz = 250.0

[line]
interpolation = 2
dummies = 2
pair_resistor_kohm = 10.0
series_ratio = 0.5

[supply]
vdd_tolerance = 0.10
vddh_v = 3.3
ibias_ua = 10.0

[[corner]]
name = "tt"
process = "tt"
temperature_c = 27.0
supply = 0.0
passives = "typical"

# the supply-regulated line is slowest cold, so the slow corner is cold
[[corner]]
name = "ss_cold"
process = "ss"
temperature_c = -40.0
supply = -0.10
passives = "high"

[[corner]]
name = "ff_hot"
process = "ff"
temperature_c = 125.0
supply = 0.10
passives = "low"

# the line must reach 20 % either side of lock with vctrl 150 mV inside the regulated range
[range]
delay_span = 0.20
margin_v = 0.15
regulated_bottom_v = 0.6
slow_corner = "ss_cold"
fast_corner = "ff_hot"

[loop]
tau_min_ns = 30.0
tau_max_ns = 80.0
vf_bottom_v = 0.3
vf_headroom_v = 0.4
settle_lsb = 0.25
lock_cycles = 16

[driver]
transition_over_spacing = 2.0
margin = 0.25

[mismatch]
samples = 40
sigma_inl_lsb = 0.3
sigma_inl_target_lsb = 0.25
worst_sample_lsb = 0.3
phase_error_ps = 6.0
per_code_sigma_ps = 4.0
aperture_sigma_ps = 4.0
averaging_runs = [1, 4, 16]
corner = "tt"

[current]
limit_ma = 2.0
# planned current of the parts that size does not size, at tt
shifters_ma = 0.276
samplers_ma = 0.19
startstop_tree_ma = 0.02
detectors_ma = 0.08
charge_pump_ma = 0.08
regulator_ma = 0.10

[area]
limit_um2 = 50000.0
routing_fraction = 0.40
# planned area of the parts that size does not size
shifters_samplers_um2 = 7000.0
decoupling_um2 = 4000.0
regulator_um2 = 3500.0
loop_logic_um2 = 3500.0
