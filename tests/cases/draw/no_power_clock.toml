# source template without its power-clock table
name = "no_power_clock"
pitch_um = 3.68
bit_direction = "y"
rule_set = "min_sc"

[rails]
layer = "met1"
width_um = 0.48
vss = "bottom"
vdd = "top"

[slice]
width_grid_um = 0.46
