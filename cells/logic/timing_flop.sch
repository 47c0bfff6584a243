v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC flop, QN takes the inverse of D at the rising edge of CK} -160 -300 0 0 0.3 0.3 {}
T {x, y and QN are held dynamically for at most half a cycle. The PMOS that face a held node have 0.5 um channels,} -160 -260 0 0 0.15 0.15 {}
T {because a 0.15 um PMOS leaks about 13 nA at ff_085C_1v95 and would lose such a node within nanoseconds.} -160 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l1 lab=VDD}
T {wide, with MP2 in series} 60 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=VDD}
T {holds x low while CK is high} 60 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -60 0 1 {name=l4 lab=VDD}
T {holds y low while CK is high} 260 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 80 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=MN3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 180 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MP4 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -60 0 1 {name=l7 lab=VDD}
T {holds QN low while CK is low, wide for the rise} 460 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=MN4 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 80 0 1 {name=l8 lab=VSS}
T {MN4 and MN5 L 0.5: QN falls later after CK than with 0.15 um,
which leaves the other flops on the same edge more time to take
their inputs before a count output moves (hold margin)} 460 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=MN5 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 180 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 -190 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -90 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -90 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 20 110 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 220 210 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 420 210 0 1 {name=l15 lab=VSS}
N 20 -130 20 -90 {lab=n1}
C {lab_pin.sym} 20 -130 0 1 {name=l16 lab=n1}
N 20 -30 20 0 {lab=x}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=x}
N 20 0 20 50 {lab=x}
N 20 0 120 0 {lab=x}
N 120 0 120 80 {lab=x}
N 120 80 180 80 {lab=x}
N 220 110 220 150 {lab=n2}
C {lab_pin.sym} 220 110 0 1 {name=l18 lab=n2}
N 420 110 420 150 {lab=n3}
C {lab_pin.sym} 420 110 0 1 {name=l19 lab=n3}
N 220 -30 220 0 {lab=y}
C {lab_pin.sym} 220 -30 0 1 {name=l20 lab=y}
N 220 0 220 50 {lab=y}
N 220 0 320 0 {lab=y}
N 320 -60 320 0 {lab=y}
N 320 0 320 180 {lab=y}
N 320 -60 380 -60 {lab=y}
N 320 180 380 180 {lab=y}
N 420 -30 420 0 {lab=QN}
N 420 0 420 50 {lab=QN}
N 420 0 500 0 {lab=QN}
C {opin.sym} 500 0 0 0 {name=p21 lab=QN}
C {ipin.sym} -120 -160 0 0 {name=p22 lab=D}
N -120 -160 -60 -160 {lab=D}
N -60 -160 -20 -160 {lab=D}
N -60 -160 -60 80 {lab=D}
N -60 80 -20 80 {lab=D}
C {ipin.sym} -120 300 0 0 {name=p23 lab=CK}
N -120 300 -90 300 {lab=CK}
N -90 300 160 300 {lab=CK}
N -90 -60 -90 300 {lab=CK}
N -90 -60 -20 -60 {lab=CK}
N 160 300 360 300 {lab=CK}
N 160 180 160 300 {lab=CK}
N 160 -60 160 180 {lab=CK}
N 160 -60 180 -60 {lab=CK}
N 160 180 180 180 {lab=CK}
N 360 300 360 80 {lab=CK}
N 360 80 380 80 {lab=CK}
C {iopin.sym} -120 200 0 0 {name=p24 lab=VDD}
C {iopin.sym} -120 240 0 0 {name=p25 lab=VSS}
