# unterminated string on rule_set
name = "garbled"
pitch_um = 3.68
rule_set = "min_sc

[power_clock]
layer = "met2"
