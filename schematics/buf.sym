v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -40 80 -40 80 40 -80 40 -80 -40 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=A dir=in}
L 4 -100 -10 -80 -10 {}
T {A} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=A_N dir=in}
L 4 -100 10 -80 10 {}
T {A_N} -75 6 0 0 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=Y dir=out}
L 4 80 -10 100 -10 {}
T {Y} 75 -14 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=Y_N dir=out}
L 4 80 10 100 10 {}
T {Y_N} 75 6 0 1 0.2 0.2 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=PC dir=inout}
L 4 -20 -40 -20 -60 {}
T {PC} -20 -34 0 0 0.2 0.2 {hcenter=true}
B 5 17.5 -62.5 22.5 -57.5 {name=VDD dir=inout}
L 4 20 -40 20 -60 {}
T {VDD} 20 -34 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 40 0 60 {}
T {VSS} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 64 0 0 0.25 0.25 {hcenter=true}
T {@name} -80 -64 0 0 0.25 0.25 {}
