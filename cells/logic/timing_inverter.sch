v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Minimum inverter} -120 -200 0 0 0.3 0.3 {}
T {minimum NMOS, PMOS twice as wide for equal edges} 80 -20 0 0 0.15 0.15 {}
N -80 0 -40 0 {lab=A}
N -40 -60 -40 0 {lab=A}
N -40 0 -40 60 {lab=A}
N -40 -60 -20 -60 {lab=A}
N -40 60 -20 60 {lab=A}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 0 80 0 {lab=Y}
N 20 -120 20 -90 {lab=VDD}
N 20 90 20 120 {lab=VSS}
C {ipin.sym} -80 0 0 0 {name=p1 lab=A}
C {opin.sym} 80 0 0 0 {name=p2 lab=Y}
C {iopin.sym} 20 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} 20 120 0 0 {name=p4 lab=VSS}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
