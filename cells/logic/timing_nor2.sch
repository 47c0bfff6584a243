v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-input NOR} -160 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MP1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l1 lab=VDD}
T {series PMOS three times minimum, so the rise is close to an inverter} 60 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l3 lab=VSS}
T {parallel NMOS} 60 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 80 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 80 0 1 {name=l4 lab=VSS}
N 20 -190 20 -220 {lab=VDD}
C {iopin.sym} 20 -220 0 0 {name=p5 lab=VDD}
N 20 -130 20 -90 {lab=mid}
C {lab_pin.sym} 20 -130 0 1 {name=l6 lab=mid}
N 20 -30 20 0 {lab=Y}
N 20 0 20 50 {lab=Y}
N 20 0 140 0 {lab=Y}
N 140 0 140 50 {lab=Y}
N 140 0 200 0 {lab=Y}
C {opin.sym} 200 0 0 0 {name=p7 lab=Y}
N 20 110 20 140 {lab=VSS}
N 20 140 140 140 {lab=VSS}
N 140 140 140 110 {lab=VSS}
N 20 140 20 170 {lab=VSS}
C {iopin.sym} 20 170 0 0 {name=p8 lab=VSS}
C {ipin.sym} -120 -160 0 0 {name=p9 lab=A}
N -120 -160 -60 -160 {lab=A}
N -60 -160 -20 -160 {lab=A}
N -60 -160 -60 80 {lab=A}
N -60 80 -20 80 {lab=A}
C {ipin.sym} -120 -60 0 0 {name=p10 lab=B}
N -120 -60 -90 -60 {lab=B}
N -90 -60 -20 -60 {lab=B}
N -90 -60 -90 210 {lab=B}
N -90 210 80 210 {lab=B}
N 80 210 80 80 {lab=B}
N 80 80 100 80 {lab=B}
