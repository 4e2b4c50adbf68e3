# Idle rows without idle_power
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 90

[[spec]]
name = "idle_sampler"
figure = "idle.idle_sampler_ua"
max = 0.1
unit = "uA"

[[spec]]
name = "idle_dac"
figure = "idle.idle_dac_ua"
max = 0.1
unit = "uA"

[[spec]]
name = "idle_core"
figure = "idle.idle_core_ua"
max = 3.0
unit = "uA"

[[spec]]
name = "idle_mux"
figure = "idle.idle_mux_ua"
max = 0.1
unit = "uA"
