v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 100 -100 120 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VOUT dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=TAP dir=out}
B 5 -122.5 -62.5 -117.5 -57.5 {name=CODE0 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=CODE1 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CODE2 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=CODE3 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=CODE4 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=VDD dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=VSS dir=inout}
T {VOUT} -95 -107.5 0 0 0.2 0.2 {}
T {TAP} 95 -107.5 0 1 0.2 0.2 {}
T {CODE0} -95 -67.5 0 0 0.2 0.2 {}
T {CODE1} -95 -47.5 0 0 0.2 0.2 {}
T {CODE2} -95 -27.5 0 0 0.2 0.2 {}
T {CODE3} -95 -7.5 0 0 0.2 0.2 {}
T {CODE4} -95 12.5 0 0 0.2 0.2 {}
T {VDD} -95 72.5 0 0 0.2 0.2 {}
T {VSS} -95 92.5 0 0 0.2 0.2 {}
T {divider} -30 -140 0 0 0.3 0.3 {}
T {@name} 30 125 0 0 0.2 0.2 {}
