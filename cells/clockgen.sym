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
L 4 -40 -20 -30 -20 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=CLK dir=in}
T {CLK} -27 -25 0 0 0.1 0.1 {}
L 4 -40 0 -30 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=EA dir=in}
T {EA} -27 -5 0 0 0.1 0.1 {}
L 4 -40 20 -30 20 {}
B 5 -42.5 17.5 -37.5 22.5 {name=EB dir=in}
T {EB} -27 15 0 0 0.1 0.1 {}
L 4 30 -20 40 -20 {}
B 5 37.5 -22.5 42.5 -17.5 {name=PHI1A dir=out}
T {PHI1A} 27 -25 0 1 0.1 0.1 {}
L 4 30 -10 40 -10 {}
B 5 37.5 -12.5 42.5 -7.5 {name=PHI2A dir=out}
T {PHI2A} 27 -15 0 1 0.1 0.1 {}
L 4 30 10 40 10 {}
B 5 37.5 7.5 42.5 12.5 {name=PHI1B dir=out}
T {PHI1B} 27 5 0 1 0.1 0.1 {}
L 4 30 20 40 20 {}
B 5 37.5 17.5 42.5 22.5 {name=PHI2B dir=out}
T {PHI2B} 27 15 0 1 0.1 0.1 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=VDD dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=VSS dir=inout}
T {clockgen} -25 -25 0 0 0.12 0.12 {}
T {@name} -25 32 0 0 0.12 0.12 {}
