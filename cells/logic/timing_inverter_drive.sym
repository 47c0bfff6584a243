v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -30 -30 30 30 {}
L 4 -40 0 -30 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
T {A} -27 -5 0 0 0.1 0.1 {}
L 4 30 0 40 0 {}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
T {Y} 27 -5 0 1 0.1 0.1 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=VDD dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=VSS dir=inout}
T {inv drive} -25 -25 0 0 0.12 0.12 {}
T {@name} -25 32 0 0 0.12 0.12 {}
