name = "pins"
pitch_um = 4.14
bit_direction = "y"
rule_set = "min_sc"

[power_clock]
layer = "met2"
offset_um = 1.16
width_um = 0.30

[rails]
layer = "met1"
width_um = 0.48

[slice]
width_grid_um = 0.46

[routing
met2_pitch_um = 0.46
met2_offset_um = 0.23
