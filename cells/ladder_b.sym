v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 250 {}
T {ladder_b} -30 -30 0 0 0.3 0.3 {}
T {@name} -30 -50 0 0 0.2 0.2 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VIN dir=inout}
T {VIN} -75 4 0 0 0.15 0.15 {}
L 4 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=B1 dir=in}
T {B1} -75 24 0 0 0.15 0.15 {}
L 4 -80 50 -100 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=B2 dir=in}
T {B2} -75 44 0 0 0.15 0.15 {}
L 4 -80 70 -100 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=B3 dir=in}
T {B3} -75 64 0 0 0.15 0.15 {}
L 4 -80 90 -100 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=B4 dir=in}
T {B4} -75 84 0 0 0.15 0.15 {}
L 4 -80 110 -100 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=B5 dir=in}
T {B5} -75 104 0 0 0.15 0.15 {}
L 4 -80 130 -100 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=B6 dir=in}
T {B6} -75 124 0 0 0.15 0.15 {}
L 4 -80 150 -100 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=B7 dir=in}
T {B7} -75 144 0 0 0.15 0.15 {}
L 4 -80 170 -100 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=B8 dir=in}
T {B8} -75 164 0 0 0.15 0.15 {}
L 4 -80 190 -100 190 {}
B 5 -102.5 187.5 -97.5 192.5 {name=B9 dir=in}
T {B9} -75 184 0 0 0.15 0.15 {}
L 4 -80 210 -100 210 {}
B 5 -102.5 207.5 -97.5 212.5 {name=B10 dir=in}
T {B10} -75 204 0 0 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VOUT dir=inout}
T {VOUT} 75 4 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=VSS dir=inout}
T {VSS} 75 24 0 1 0.15 0.15 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=N1 dir=inout}
T {N1} 75 44 0 1 0.15 0.15 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=N2 dir=inout}
T {N2} 75 64 0 1 0.15 0.15 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=N3 dir=inout}
T {N3} 75 84 0 1 0.15 0.15 {}
L 4 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=N4 dir=inout}
T {N4} 75 104 0 1 0.15 0.15 {}
L 4 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=N5 dir=inout}
T {N5} 75 124 0 1 0.15 0.15 {}
L 4 80 150 100 150 {}
B 5 97.5 147.5 102.5 152.5 {name=N6 dir=inout}
T {N6} 75 144 0 1 0.15 0.15 {}
L 4 80 170 100 170 {}
B 5 97.5 167.5 102.5 172.5 {name=N7 dir=inout}
T {N7} 75 164 0 1 0.15 0.15 {}
L 4 80 190 100 190 {}
B 5 97.5 187.5 102.5 192.5 {name=N8 dir=inout}
T {N8} 75 184 0 1 0.15 0.15 {}
L 4 80 210 100 210 {}
B 5 97.5 207.5 102.5 212.5 {name=N9 dir=inout}
T {N9} 75 204 0 1 0.15 0.15 {}
L 4 80 230 100 230 {}
B 5 97.5 227.5 102.5 232.5 {name=N10 dir=inout}
T {N10} 75 224 0 1 0.15 0.15 {}
