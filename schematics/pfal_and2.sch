v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 60 -390 60 -370 {lab=Y}
N 60 -470 60 -450 {lab=PC}
N 0 -420 20 -420 {lab=Y_N}
N 60 -420 80 -420 {lab=VDD}
N 260 -390 260 -370 {lab=Y_N}
N 260 -470 260 -450 {lab=PC}
N 200 -420 220 -420 {lab=Y}
N 260 -420 280 -420 {lab=VDD}
N 60 -270 60 -250 {lab=Y}
N 60 -190 60 -170 {lab=VSS}
N 0 -220 20 -220 {lab=Y_N}
N 60 -220 80 -220 {lab=VSS}
N 260 -270 260 -250 {lab=Y_N}
N 260 -190 260 -170 {lab=VSS}
N 200 -220 220 -220 {lab=Y}
N 260 -220 280 -220 {lab=VSS}
N 60 110 60 130 {lab=mid}
N 60 190 60 210 {lab=PC}
N 0 160 20 160 {lab=A}
N 60 160 80 160 {lab=VSS}
N 60 -70 60 -50 {lab=Y}
N 60 10 60 30 {lab=mid}
N 0 -20 20 -20 {lab=B}
N 60 -20 80 -20 {lab=VSS}
N 260 -70 260 -50 {lab=Y_N}
N 260 10 260 30 {lab=PC}
N 200 -20 220 -20 {lab=A_N}
N 260 -20 280 -20 {lab=VSS}
N 460 -70 460 -50 {lab=Y_N}
N 460 10 460 30 {lab=PC}
N 400 -20 420 -20 {lab=B_N}
N 460 -20 480 -20 {lab=VSS}
N 660 -70 660 -50 {lab=Y}
N 660 10 660 30 {lab=VSS}
N 600 -20 620 -20 {lab=B_N}
N 660 -20 680 -20 {lab=VSS}
N 860 -70 860 -50 {lab=Y}
N 860 10 860 30 {lab=VSS}
N 800 -20 820 -20 {lab=A_N}
N 860 -20 880 -20 {lab=VSS}
N 660 110 660 130 {lab=Y_N}
N 660 190 660 210 {lab=dmid}
N 600 160 620 160 {lab=A}
N 660 160 680 160 {lab=VSS}
N 660 290 660 310 {lab=dmid}
N 660 370 660 390 {lab=VSS}
N 600 340 620 340 {lab=B}
N 660 340 680 340 {lab=VSS}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 -570 0 0 {name=p2 lab=A_N}
C {devices/ipin.sym} -300 -540 0 0 {name=p3 lab=B}
C {devices/ipin.sym} -300 -510 0 0 {name=p4 lab=B_N}
C {devices/opin.sym} -300 -480 0 0 {name=p5 lab=Y}
C {devices/opin.sym} -300 -450 0 0 {name=p6 lab=Y_N}
C {devices/iopin.sym} -300 -420 0 0 {name=p7 lab=PC}
C {devices/iopin.sym} -300 -390 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 -360 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 -420 0 0 {name=MP1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -370 0 1 {name=l_MP1_d lab=Y}
C {devices/lab_pin.sym} 60 -470 0 1 {name=l_MP1_s lab=PC}
C {devices/lab_pin.sym} 0 -420 0 0 {name=l_MP1_g lab=Y_N}
C {devices/lab_pin.sym} 80 -420 0 1 {name=l_MP1_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 -420 0 0 {name=MP2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -370 0 1 {name=l_MP2_d lab=Y_N}
C {devices/lab_pin.sym} 260 -470 0 1 {name=l_MP2_s lab=PC}
C {devices/lab_pin.sym} 200 -420 0 0 {name=l_MP2_g lab=Y}
C {devices/lab_pin.sym} 280 -420 0 1 {name=l_MP2_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 -220 0 0 {name=MN1
W=0.36
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -270 0 1 {name=l_MN1_d lab=Y}
C {devices/lab_pin.sym} 60 -170 0 1 {name=l_MN1_s lab=VSS}
C {devices/lab_pin.sym} 0 -220 0 0 {name=l_MN1_g lab=Y_N}
C {devices/lab_pin.sym} 80 -220 0 1 {name=l_MN1_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 -220 0 0 {name=MN2
W=0.36
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l_MN2_d lab=Y_N}
C {devices/lab_pin.sym} 260 -170 0 1 {name=l_MN2_s lab=VSS}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l_MN2_g lab=Y}
C {devices/lab_pin.sym} 280 -220 0 1 {name=l_MN2_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 160 0 0 {name=MN3
W=0.36
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 110 0 1 {name=l_MN3_d lab=mid}
C {devices/lab_pin.sym} 60 210 0 1 {name=l_MN3_s lab=PC}
C {devices/lab_pin.sym} 0 160 0 0 {name=l_MN3_g lab=A}
C {devices/lab_pin.sym} 80 160 0 1 {name=l_MN3_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 -20 0 0 {name=MN4
W=0.36
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -70 0 1 {name=l_MN4_d lab=Y}
C {devices/lab_pin.sym} 60 30 0 1 {name=l_MN4_s lab=mid}
C {devices/lab_pin.sym} 0 -20 0 0 {name=l_MN4_g lab=B}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l_MN4_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 -20 0 0 {name=MN5
W=0.36
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l_MN5_d lab=Y_N}
C {devices/lab_pin.sym} 260 30 0 1 {name=l_MN5_s lab=PC}
C {devices/lab_pin.sym} 200 -20 0 0 {name=l_MN5_g lab=A_N}
C {devices/lab_pin.sym} 280 -20 0 1 {name=l_MN5_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 -20 0 0 {name=MN6
W=0.36
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -70 0 1 {name=l_MN6_d lab=Y_N}
C {devices/lab_pin.sym} 460 30 0 1 {name=l_MN6_s lab=PC}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l_MN6_g lab=B_N}
C {devices/lab_pin.sym} 480 -20 0 1 {name=l_MN6_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 -20 0 0 {name=MN7
W=0.36
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -70 0 1 {name=l_MN7_d lab=Y}
C {devices/lab_pin.sym} 660 30 0 1 {name=l_MN7_s lab=VSS}
C {devices/lab_pin.sym} 600 -20 0 0 {name=l_MN7_g lab=B_N}
C {devices/lab_pin.sym} 680 -20 0 1 {name=l_MN7_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 -20 0 0 {name=MN8
W=0.36
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l_MN8_d lab=Y}
C {devices/lab_pin.sym} 860 30 0 1 {name=l_MN8_s lab=VSS}
C {devices/lab_pin.sym} 800 -20 0 0 {name=l_MN8_g lab=A_N}
C {devices/lab_pin.sym} 880 -20 0 1 {name=l_MN8_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 160 0 0 {name=MN9
W=0.36
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 110 0 1 {name=l_MN9_d lab=Y_N}
C {devices/lab_pin.sym} 660 210 0 1 {name=l_MN9_s lab=dmid}
C {devices/lab_pin.sym} 600 160 0 0 {name=l_MN9_g lab=A}
C {devices/lab_pin.sym} 680 160 0 1 {name=l_MN9_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 340 0 0 {name=MN10
W=0.36
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 290 0 1 {name=l_MN10_d lab=dmid}
C {devices/lab_pin.sym} 660 390 0 1 {name=l_MN10_s lab=VSS}
C {devices/lab_pin.sym} 600 340 0 0 {name=l_MN10_g lab=B}
C {devices/lab_pin.sym} 680 340 0 1 {name=l_MN10_b lab=VSS}
