** sizing edge cases around the diff/tap.2 and poly.1a minimums
.subckt edges A B Y VDD VSS
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.355 nf=1 m=1
XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.36 nf=1 m=1
XMN3 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.415 nf=1 m=1
XMN4 Y B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN5 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 m=1
XMN6 Y B VSS VSS sky130_fd_pr__nfet_01v8 L=0.145 W=0.5 nf=1 m=1
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 nf=1 m=1
XMP3 Y B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.355 nf=1 m=1
.ends
