v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 110 {}
T {gate} -30 -30 0 0 0.3 0.3 {}
T {@name} -30 -50 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=CLK dir=in}
T {CLK} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=EN dir=in}
T {EN} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=TRIM_MODE dir=in}
T {TRIM_MODE} -75 44 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=CMP dir=in}
T {CMP} -75 64 0 0 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=GA dir=out}
T {GA} 75 4 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=GB dir=out}
T {GB} 75 24 0 1 0.15 0.15 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=STROBE dir=out}
T {STROBE} 75 44 0 1 0.15 0.15 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=VDD dir=inout}
T {VDD} 75 64 0 1 0.15 0.15 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=VSS dir=inout}
T {VSS} 75 84 0 1 0.15 0.15 {}
