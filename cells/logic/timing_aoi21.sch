v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AND-OR-invert, Y = !(A1 A2 + B)} -160 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MP1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l1 lab=VDD}
T {two in series on every pull-up path, three times minimum} 60 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -160 0 0 {name=MP2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -160 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=VSS}
T {series pair twice minimum} 60 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 80 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 80 0 1 {name=l6 lab=VSS}
T {single NMOS minimum} 180 70 0 0 0.15 0.15 {}
N 20 -190 20 -220 {lab=VDD}
N 20 -220 140 -220 {lab=VDD}
N 140 -220 140 -190 {lab=VDD}
C {iopin.sym} 20 -220 0 0 {name=p7 lab=VDD}
N 20 -130 20 -110 {lab=pmid}
C {lab_pin.sym} 20 -130 0 1 {name=l8 lab=pmid}
N 20 -110 20 -90 {lab=pmid}
N 140 -130 140 -110 {lab=pmid}
N 140 -110 20 -110 {lab=pmid}
N 20 -30 20 0 {lab=Y}
N 20 0 20 50 {lab=Y}
N 20 0 140 0 {lab=Y}
N 140 0 140 50 {lab=Y}
N 140 0 200 0 {lab=Y}
C {opin.sym} 200 0 0 0 {name=p9 lab=Y}
N 20 110 20 150 {lab=mid}
C {lab_pin.sym} 20 110 0 1 {name=l10 lab=mid}
N 20 210 20 240 {lab=VSS}
N 140 110 140 240 {lab=VSS}
N 140 240 20 240 {lab=VSS}
C {iopin.sym} 20 270 0 0 {name=p11 lab=VSS}
N 20 240 20 270 {lab=VSS}
C {ipin.sym} -120 -160 0 0 {name=p12 lab=A1}
N -120 -160 -60 -160 {lab=A1}
N -60 -160 -20 -160 {lab=A1}
N -60 -160 -60 80 {lab=A1}
N -60 80 -20 80 {lab=A1}
C {ipin.sym} -120 180 0 0 {name=p13 lab=A2}
N -120 180 -40 180 {lab=A2}
N -40 180 -20 180 {lab=A2}
N -40 180 -40 300 {lab=A2}
N -40 300 80 300 {lab=A2}
N 80 300 80 140 {lab=A2}
N 80 140 80 -160 {lab=A2}
N 80 -160 100 -160 {lab=A2}
C {ipin.sym} -120 -60 0 0 {name=p14 lab=B}
N -120 -60 -90 -60 {lab=B}
N -90 -60 -20 -60 {lab=B}
N -90 -60 -90 30 {lab=B}
N -90 30 60 30 {lab=B}
N 60 30 60 80 {lab=B}
N 60 80 100 80 {lab=B}
