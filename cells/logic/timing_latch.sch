v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static latch, transparent while G is high, QN inverts D} -160 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 60 0 1 {name=l1 lab=VSS}
T {transmission gate twice minimum, so D overrides the keeper} 60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 60 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 60 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 20 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 20 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 140 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 140 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=MP3 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 260 0 1 {name=l5 lab=VDD}
T {keeper with 2 um channels, weak enough that the transmission gate and the drive inverter of the gate overwrite it at ss_n20C_1v65} 360 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=MN3 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 360 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 320 -10 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 170 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 320 230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 320 390 0 1 {name=l10 lab=VSS}
C {ipin.sym} -120 0 0 0 {name=p11 lab=D}
N -120 0 20 0 {lab=D}
N 20 0 20 30 {lab=D}
N 20 0 140 0 {lab=D}
N 140 0 140 30 {lab=D}
N 20 90 20 120 {lab=n}
C {lab_pin.sym} 20 90 0 1 {name=l12 lab=n}
N 20 120 140 120 {lab=n}
N 140 90 140 120 {lab=n}
N 140 120 200 120 {lab=n}
N 200 120 240 120 {lab=n}
N 240 20 240 120 {lab=n}
N 240 120 240 140 {lab=n}
N 240 20 280 20 {lab=n}
N 240 140 280 140 {lab=n}
N 200 120 200 310 {lab=n}
N 200 310 320 310 {lab=n}
N 320 290 320 310 {lab=n}
N 320 310 320 330 {lab=n}
N 320 50 320 80 {lab=QN}
N 320 80 320 110 {lab=QN}
N 320 80 420 80 {lab=QN}
N 420 80 460 80 {lab=QN}
N 420 80 420 200 {lab=QN}
N 420 200 260 200 {lab=QN}
N 260 200 260 260 {lab=QN}
N 260 260 280 260 {lab=QN}
N 260 260 260 360 {lab=QN}
N 260 360 280 360 {lab=QN}
C {opin.sym} 460 80 0 0 {name=p13 lab=QN}
C {ipin.sym} -120 60 0 0 {name=p14 lab=G}
N -120 60 -20 60 {lab=G}
C {ipin.sym} -120 -60 0 0 {name=p15 lab=GB}
N -120 -60 80 -60 {lab=GB}
N 80 -60 80 60 {lab=GB}
N 80 60 100 60 {lab=GB}
C {iopin.sym} -120 420 0 0 {name=p16 lab=VDD}
C {iopin.sym} -120 460 0 0 {name=p17 lab=VSS}
