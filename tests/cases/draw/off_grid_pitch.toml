# pitch 2 nm off the 5 nm grid
name = "off_grid_pitch"
pitch_um = 3.682
bit_direction = "y"
rule_set = "min_sc"

[power_clock]
layer = "met2"
offset_um = 1.16
width_um = 0.30

[rails]
layer = "met1"
width_um = 0.48
vss = "bottom"
vdd = "top"

[slice]
width_grid_um = 0.46
