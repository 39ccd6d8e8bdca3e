* two-transistor inverter for the model-loading comparison
.subckt inv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends inv
