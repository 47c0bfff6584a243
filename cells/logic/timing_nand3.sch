v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Three-input NAND} -160 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=VDD}
T {parallel PMOS as in the inverter} 60 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -80 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -80 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 -80 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -80 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=VSS}
T {three in series, each three times minimum} 60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 160 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 260 0 1 {name=l6 lab=VSS}
N 20 -110 20 -140 {lab=VDD}
N 20 -140 140 -140 {lab=VDD}
N 140 -140 260 -140 {lab=VDD}
N 260 -140 260 -110 {lab=VDD}
N 140 -140 140 -110 {lab=VDD}
C {iopin.sym} 20 -140 0 0 {name=p7 lab=VDD}
N 20 -50 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 140 -50 140 0 {lab=Y}
N 260 -50 260 0 {lab=Y}
N 20 0 140 0 {lab=Y}
N 140 0 260 0 {lab=Y}
N 260 0 320 0 {lab=Y}
C {opin.sym} 320 0 0 0 {name=p8 lab=Y}
N 20 90 20 130 {lab=mid1}
C {lab_pin.sym} 20 90 0 1 {name=l9 lab=mid1}
N 20 190 20 230 {lab=mid2}
C {lab_pin.sym} 20 190 0 1 {name=l10 lab=mid2}
N 20 290 20 320 {lab=VSS}
C {iopin.sym} 20 320 0 0 {name=p11 lab=VSS}
C {ipin.sym} -120 -10 0 0 {name=p12 lab=A}
N -120 -10 -60 -10 {lab=A}
N -60 -80 -60 -10 {lab=A}
N -60 -10 -60 60 {lab=A}
N -60 -80 -20 -80 {lab=A}
N -60 60 -20 60 {lab=A}
C {ipin.sym} -120 160 0 0 {name=p13 lab=B}
N -120 160 -20 160 {lab=B}
N -40 160 -40 350 {lab=B}
N -40 350 80 350 {lab=B}
N 80 350 80 -80 {lab=B}
N 80 -80 100 -80 {lab=B}
C {ipin.sym} -120 260 0 0 {name=p14 lab=C}
N -120 260 -20 260 {lab=C}
N -80 260 -80 380 {lab=C}
N -80 380 200 380 {lab=C}
N 200 380 200 -80 {lab=C}
N 200 -80 220 -80 {lab=C}
