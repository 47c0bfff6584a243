v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 90 {}
T {clockgen} -30 -30 0 0 0.3 0.3 {}
T {@name} -30 -50 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=CLK dir=in}
T {CLK} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=G dir=in}
T {G} -75 24 0 0 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=PHI1 dir=out}
T {PHI1} 75 4 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=PHI2 dir=out}
T {PHI2} 75 24 0 1 0.15 0.15 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=VDD dir=inout}
T {VDD} 75 44 0 1 0.15 0.15 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=VSS dir=inout}
T {VSS} 75 64 0 1 0.15 0.15 {}
