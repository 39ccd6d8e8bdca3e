# every table present, the rail width missing
name = "no_rail_width"
pitch_um = 3.68
bit_direction = "y"
rule_set = "min_sc"

[power_clock]
layer = "met2"
offset_um = 1.16
width_um = 0.30

[rails]
layer = "met1"
vss = "bottom"
vdd = "top"

[slice]
width_grid_um = 0.46
