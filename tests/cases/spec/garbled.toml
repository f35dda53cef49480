name = "tof64"

[reference
frequency_mhz = 250.0

[line]
stages = 32
