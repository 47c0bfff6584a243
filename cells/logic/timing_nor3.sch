v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Three-input NOR} -160 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MP1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -260 0 1 {name=l1 lab=VDD}
T {three in series, each four times minimum} 60 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MP2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP3 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=VSS}
T {parallel NMOS minimum} 60 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 80 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 80 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 80 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 80 0 1 {name=l6 lab=VSS}
N 20 -290 20 -320 {lab=VDD}
C {iopin.sym} 20 -320 0 0 {name=p7 lab=VDD}
N 20 -230 20 -190 {lab=mid1}
C {lab_pin.sym} 20 -230 0 1 {name=l8 lab=mid1}
N 20 -130 20 -90 {lab=mid2}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=mid2}
N 20 -30 20 0 {lab=Y}
N 20 0 20 50 {lab=Y}
N 20 0 140 0 {lab=Y}
N 140 0 260 0 {lab=Y}
N 140 0 140 50 {lab=Y}
N 260 0 260 50 {lab=Y}
N 260 0 320 0 {lab=Y}
C {opin.sym} 320 0 0 0 {name=p10 lab=Y}
N 20 110 20 140 {lab=VSS}
N 20 140 140 140 {lab=VSS}
N 140 140 260 140 {lab=VSS}
N 260 140 260 110 {lab=VSS}
N 140 140 140 110 {lab=VSS}
N 20 140 20 170 {lab=VSS}
C {iopin.sym} 20 170 0 0 {name=p11 lab=VSS}
C {ipin.sym} -120 -260 0 0 {name=p12 lab=A}
N -120 -260 -60 -260 {lab=A}
N -60 -260 -20 -260 {lab=A}
N -60 -260 -60 80 {lab=A}
N -60 80 -20 80 {lab=A}
C {ipin.sym} -120 -160 0 0 {name=p13 lab=B}
N -120 -160 -90 -160 {lab=B}
N -90 -160 -20 -160 {lab=B}
N -90 -160 -90 210 {lab=B}
N -90 210 80 210 {lab=B}
N 80 210 80 80 {lab=B}
N 80 80 100 80 {lab=B}
C {ipin.sym} -120 -60 0 0 {name=p14 lab=C}
N -120 -60 -110 -60 {lab=C}
N -110 -60 -20 -60 {lab=C}
N -110 -60 -110 240 {lab=C}
N -110 240 200 240 {lab=C}
N 200 240 200 80 {lab=C}
N 200 80 220 80 {lab=C}
