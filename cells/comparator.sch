v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=STROBE}
C {ipin.sym} -400 40 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 80 0 0 {name=p2 lab=INN}
C {opin.sym} -400 120 0 0 {name=p3 lab=CMP}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VSS}
T {Preamplifier} 40 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=Ma3 L=4.04 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=Ma1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 1 {name=Ma4 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 1 {name=Ma2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=Ma5 L=15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 130 120 180 {lab=}
N 120 180 120 230 {lab=}
N 400 130 400 180 {lab=}
N 400 180 400 230 {lab=}
N 120 180 180 180 {lab=}
C {lab_pin.sym} 180 180 0 1 {name=l17 lab=a1n}
N 400 180 340 180 {lab=}
C {lab_pin.sym} 340 180 0 0 {name=l19 lab=a1p}
C {capa.sym} 180 210 0 0 {name=Ca1n m=1 value=2f}
N 180 240 180 270 {lab=VSS}
C {lab_pin.sym} 180 270 0 0 {name=l22 lab=VSS}
C {capa.sym} 340 210 0 0 {name=Ca1p m=1 value=2f}
N 340 240 340 270 {lab=VSS}
C {lab_pin.sym} 340 270 0 0 {name=l25 lab=VSS}
N 120 290 120 340 {lab=}
N 120 340 280 340 {lab=}
N 400 290 400 340 {lab=}
N 400 340 280 340 {lab=}
N 280 340 280 370 {lab=}
C {lab_pin.sym} 120 340 0 0 {name=l31 lab=c1}
N 120 70 120 50 {lab=VDD}
C {lab_pin.sym} 120 50 0 0 {name=l33 lab=VDD}
N 400 70 400 50 {lab=VDD}
C {lab_pin.sym} 400 50 0 0 {name=l35 lab=VDD}
N 120 100 150 100 {lab=VDD}
C {lab_pin.sym} 150 100 0 1 {name=l37 lab=VDD}
N 400 100 370 100 {lab=VDD}
C {lab_pin.sym} 370 100 0 0 {name=l39 lab=VDD}
N 80 100 50 100 {lab=VSS}
C {lab_pin.sym} 50 100 0 0 {name=l41 lab=VSS}
N 440 100 470 100 {lab=VSS}
C {lab_pin.sym} 470 100 0 1 {name=l43 lab=VSS}
N 80 260 50 260 {lab=INP}
C {lab_pin.sym} 50 260 0 0 {name=l45 lab=INP}
N 440 260 470 260 {lab=INN}
C {lab_pin.sym} 470 260 0 1 {name=l47 lab=INN}
N 120 260 150 260 {lab=VSS}
C {lab_pin.sym} 150 260 0 1 {name=l49 lab=VSS}
N 400 260 370 260 {lab=VSS}
C {lab_pin.sym} 370 260 0 0 {name=l51 lab=VSS}
N 240 400 210 400 {lab=VDD}
C {lab_pin.sym} 210 400 0 0 {name=l53 lab=VDD}
N 280 430 280 450 {lab=VSS}
C {lab_pin.sym} 280 450 0 0 {name=l55 lab=VSS}
N 280 400 310 400 {lab=VSS}
C {lab_pin.sym} 310 400 0 1 {name=l57 lab=VSS}
T {W 0.42 L 4.04: load, on with its gate at VSS.
Longer than Ma4 by 1 %, so a tie reads as above} -330 80 0 0 0.16 0.16 {}
T {W 4 L 1: input pair, area for a small
mismatch offset; the latch kick reaches
the tap only through this gate-drain capacitance} -330 240 0 0 0.16 0.16 {}
T {W 0.42 L 4: load, sets the gain
with a small drop at every corner} 480 80 0 0 0.16 0.16 {}
T {W 4 L 1: matched to Ma1} 480 250 0 0 0.16 0.16 {}
T {W 0.42 L 15: tail, a few uA
without a bias circuit} 330 390 0 0 0.16 0.16 {}
T {wire estimate} 200 200 0 0 0.12 0.12 {}
T {wire estimate} 240 200 0 0 0.12 0.12 {}
T {StrongARM input pair and tail} 840 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 260 0 1 {name=M2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 400 0 0 {name=Mt L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 290 920 340 {lab=}
N 920 340 1080 340 {lab=}
N 1200 290 1200 340 {lab=}
N 1200 340 1080 340 {lab=}
N 1080 340 1080 370 {lab=}
C {lab_pin.sym} 920 340 0 0 {name=l74 lab=tail}
N 880 260 850 260 {lab=a1p}
C {lab_pin.sym} 850 260 0 0 {name=l76 lab=a1p}
N 1240 260 1270 260 {lab=a1n}
C {lab_pin.sym} 1270 260 0 1 {name=l78 lab=a1n}
N 920 260 950 260 {lab=VSS}
C {lab_pin.sym} 950 260 0 1 {name=l80 lab=VSS}
N 1200 260 1170 260 {lab=VSS}
C {lab_pin.sym} 1170 260 0 0 {name=l82 lab=VSS}
N 920 230 920 200 {lab=p}
C {lab_pin.sym} 920 200 0 0 {name=l84 lab=p}
N 1200 230 1200 200 {lab=q}
C {lab_pin.sym} 1200 200 0 0 {name=l86 lab=q}
N 1040 400 1010 400 {lab=STROBE}
C {lab_pin.sym} 1010 400 0 0 {name=l88 lab=STROBE}
N 1080 430 1080 450 {lab=VSS}
C {lab_pin.sym} 1080 450 0 0 {name=l90 lab=VSS}
N 1080 400 1110 400 {lab=VSS}
C {lab_pin.sym} 1110 400 0 1 {name=l92 lab=VSS}
T {W 2 L 0.5: area keeps the latch's own offset
small beside the preamplifier's} 780 120 0 0 0.16 0.16 {}
T {W 0.42 L 1: long tail, spreads the integration so that
ngspice's step control follows the decision
at the benches' 5 ns step limit} 1130 390 0 0 0.16 0.16 {}
T {Regeneration} 1580 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 100 0 1 {name=M6 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 260 0 1 {name=M4 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 130 1620 180 {lab=}
N 1620 180 1620 230 {lab=}
N 1900 130 1900 180 {lab=}
N 1900 180 1900 230 {lab=}
N 1620 180 1680 180 {lab=}
C {lab_pin.sym} 1680 180 0 1 {name=l105 lab=x}
N 1900 180 1840 180 {lab=}
C {lab_pin.sym} 1840 180 0 0 {name=l107 lab=y}
C {capa.sym} 1680 210 0 0 {name=Cx m=1 value=1.5f}
N 1680 240 1680 270 {lab=VSS}
C {lab_pin.sym} 1680 270 0 0 {name=l110 lab=VSS}
C {capa.sym} 1840 210 0 0 {name=Cy m=1 value=1.5f}
N 1840 240 1840 270 {lab=VSS}
C {lab_pin.sym} 1840 270 0 0 {name=l113 lab=VSS}
N 1620 70 1620 50 {lab=VDD}
C {lab_pin.sym} 1620 50 0 0 {name=l115 lab=VDD}
N 1900 70 1900 50 {lab=VDD}
C {lab_pin.sym} 1900 50 0 0 {name=l117 lab=VDD}
N 1620 100 1650 100 {lab=VDD}
C {lab_pin.sym} 1650 100 0 1 {name=l119 lab=VDD}
N 1900 100 1870 100 {lab=VDD}
C {lab_pin.sym} 1870 100 0 0 {name=l121 lab=VDD}
N 1620 260 1650 260 {lab=VSS}
C {lab_pin.sym} 1650 260 0 1 {name=l123 lab=VSS}
N 1900 260 1870 260 {lab=VSS}
C {lab_pin.sym} 1870 260 0 0 {name=l125 lab=VSS}
N 1620 290 1620 320 {lab=p}
C {lab_pin.sym} 1620 320 0 0 {name=l127 lab=p}
N 1900 290 1900 320 {lab=q}
C {lab_pin.sym} 1900 320 0 0 {name=l129 lab=q}
N 1580 100 1550 100 {lab=y}
C {lab_pin.sym} 1550 100 0 0 {name=l131 lab=y}
N 1580 260 1550 260 {lab=y}
C {lab_pin.sym} 1550 260 0 0 {name=l133 lab=y}
N 1940 100 1970 100 {lab=x}
C {lab_pin.sym} 1970 100 0 1 {name=l135 lab=x}
N 1940 260 1970 260 {lab=x}
C {lab_pin.sym} 1970 260 0 1 {name=l137 lab=x}
T {W 1 L 0.5: long channels slow the regeneration
to match the long tail and keep x and y equal} 1560 360 0 0 0.16 0.16 {}
T {wire estimate} 1700 200 0 0 0.12 0.12 {}
T {wire estimate} 1740 240 0 0 0.12 0.12 {}
T {Reset} 2280 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=Mrx L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2320 130 2320 150 {lab=x}
C {lab_pin.sym} 2320 150 0 0 {name=l144 lab=x}
N 2320 100 2350 100 {lab=VDD}
C {lab_pin.sym} 2350 100 0 1 {name=l146 lab=VDD}
N 2280 100 2280 190 {lab=}
N 2320 70 2320 40 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 2460 100 0 0 {name=Mry L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2480 130 2480 150 {lab=y}
C {lab_pin.sym} 2480 150 0 0 {name=l151 lab=y}
N 2480 100 2510 100 {lab=VDD}
C {lab_pin.sym} 2510 100 0 1 {name=l153 lab=VDD}
N 2440 100 2440 190 {lab=}
N 2480 70 2480 40 {lab=}
N 2280 190 2440 190 {lab=}
N 2320 40 2480 40 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 2620 100 0 0 {name=Mrp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2640 130 2640 150 {lab=p}
C {lab_pin.sym} 2640 150 0 0 {name=l160 lab=p}
N 2640 100 2670 100 {lab=VDD}
C {lab_pin.sym} 2670 100 0 1 {name=l162 lab=VDD}
N 2600 100 2600 190 {lab=}
N 2640 70 2640 40 {lab=}
N 2440 190 2600 190 {lab=}
N 2480 40 2640 40 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 2780 100 0 0 {name=Mrq L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2800 130 2800 150 {lab=q}
C {lab_pin.sym} 2800 150 0 0 {name=l169 lab=q}
N 2800 100 2830 100 {lab=VDD}
C {lab_pin.sym} 2830 100 0 1 {name=l171 lab=VDD}
N 2760 100 2760 190 {lab=}
N 2800 70 2800 40 {lab=}
N 2600 190 2760 190 {lab=}
N 2640 40 2800 40 {lab=}
N 2280 190 2250 190 {lab=STROBE}
C {lab_pin.sym} 2250 190 0 0 {name=l177 lab=STROBE}
N 2800 40 2830 40 {lab=VDD}
C {lab_pin.sym} 2830 40 0 1 {name=l179 lab=VDD}
T {W 0.42 L 0.15: minimum, precharges x, y, p and q
within the low half of the cycle, so no decision
is remembered} 2280 230 0 0 0.16 0.16 {}
T {Output buffers} 40 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 800 0 0 {name=Mixp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 920 0 0 {name=Mixn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 770 120 750 {lab=VDD}
C {lab_pin.sym} 120 750 0 0 {name=l185 lab=VDD}
N 120 800 150 800 {lab=VDD}
C {lab_pin.sym} 150 800 0 1 {name=l187 lab=VDD}
N 120 950 120 970 {lab=VSS}
C {lab_pin.sym} 120 970 0 0 {name=l189 lab=VSS}
N 120 920 150 920 {lab=VSS}
C {lab_pin.sym} 150 920 0 1 {name=l191 lab=VSS}
N 120 830 120 860 {lab=}
N 120 860 120 890 {lab=}
N 120 860 170 860 {lab=xb}
C {lab_pin.sym} 170 860 0 1 {name=l195 lab=xb}
N 80 800 80 860 {lab=}
N 80 860 80 920 {lab=}
N 80 860 40 860 {lab=x}
C {lab_pin.sym} 40 860 0 0 {name=l199 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=Miyp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 920 0 0 {name=Miyn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 770 420 750 {lab=VDD}
C {lab_pin.sym} 420 750 0 0 {name=l203 lab=VDD}
N 420 800 450 800 {lab=VDD}
C {lab_pin.sym} 450 800 0 1 {name=l205 lab=VDD}
N 420 950 420 970 {lab=VSS}
C {lab_pin.sym} 420 970 0 0 {name=l207 lab=VSS}
N 420 920 450 920 {lab=VSS}
C {lab_pin.sym} 450 920 0 1 {name=l209 lab=VSS}
N 420 830 420 860 {lab=}
N 420 860 420 890 {lab=}
N 420 860 470 860 {lab=yb}
C {lab_pin.sym} 470 860 0 1 {name=l213 lab=yb}
N 380 800 380 860 {lab=}
N 380 860 380 920 {lab=}
N 380 860 340 860 {lab=y}
C {lab_pin.sym} 340 860 0 0 {name=l217 lab=y}
T {Minimum inverters, equal loads on x and y
whatever the latch holds} 40 1000 0 0 0.16 0.16 {}
T {Output latch} 840 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 780 0 0 {name=Ml1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 880 0 0 {name=Ml2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1020 0 0 {name=Ml3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1020 0 0 {name=Ml4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 750 920 730 {lab=VDD}
C {lab_pin.sym} 920 730 0 0 {name=l225 lab=VDD}
N 920 780 950 780 {lab=VDD}
C {lab_pin.sym} 950 780 0 1 {name=l227 lab=VDD}
N 920 880 950 880 {lab=VDD}
C {lab_pin.sym} 950 880 0 1 {name=l229 lab=VDD}
N 920 810 920 830 {lab=}
N 920 830 920 850 {lab=}
N 920 830 950 830 {lab=n1}
C {lab_pin.sym} 950 830 0 1 {name=l233 lab=n1}
N 920 910 920 960 {lab=}
N 920 960 920 990 {lab=}
N 920 960 1080 960 {lab=}
N 1080 960 1080 990 {lab=}
N 1080 960 1130 960 {lab=s}
C {lab_pin.sym} 1130 960 0 1 {name=l239 lab=s}
N 920 1050 920 1070 {lab=VSS}
C {lab_pin.sym} 920 1070 0 0 {name=l241 lab=VSS}
N 920 1020 950 1020 {lab=VSS}
C {lab_pin.sym} 950 1020 0 1 {name=l243 lab=VSS}
N 1080 1050 1080 1070 {lab=VSS}
C {lab_pin.sym} 1080 1070 0 0 {name=l245 lab=VSS}
N 1080 1020 1110 1020 {lab=VSS}
C {lab_pin.sym} 1110 1020 0 1 {name=l247 lab=VSS}
N 880 780 850 780 {lab=xb}
C {lab_pin.sym} 850 780 0 0 {name=l249 lab=xb}
N 880 1020 850 1020 {lab=xb}
C {lab_pin.sym} 850 1020 0 0 {name=l251 lab=xb}
N 880 880 850 880 {lab=r}
C {lab_pin.sym} 850 880 0 0 {name=l253 lab=r}
N 1040 1020 1010 1020 {lab=r}
C {lab_pin.sym} 1010 1020 0 0 {name=l255 lab=r}
C {sky130_fd_pr/pfet_01v8.sym} 1300 780 0 0 {name=Ml5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 880 0 0 {name=Ml6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1020 0 0 {name=Ml7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1020 0 0 {name=Ml8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 750 1320 730 {lab=VDD}
C {lab_pin.sym} 1320 730 0 0 {name=l261 lab=VDD}
N 1320 780 1350 780 {lab=VDD}
C {lab_pin.sym} 1350 780 0 1 {name=l263 lab=VDD}
N 1320 880 1350 880 {lab=VDD}
C {lab_pin.sym} 1350 880 0 1 {name=l265 lab=VDD}
N 1320 810 1320 830 {lab=}
N 1320 830 1320 850 {lab=}
N 1320 830 1350 830 {lab=n2}
C {lab_pin.sym} 1350 830 0 1 {name=l269 lab=n2}
N 1320 910 1320 960 {lab=}
N 1320 960 1320 990 {lab=}
N 1320 960 1480 960 {lab=}
N 1480 960 1480 990 {lab=}
N 1480 960 1530 960 {lab=r}
C {lab_pin.sym} 1530 960 0 1 {name=l275 lab=r}
N 1320 1050 1320 1070 {lab=VSS}
C {lab_pin.sym} 1320 1070 0 0 {name=l277 lab=VSS}
N 1320 1020 1350 1020 {lab=VSS}
C {lab_pin.sym} 1350 1020 0 1 {name=l279 lab=VSS}
N 1480 1050 1480 1070 {lab=VSS}
C {lab_pin.sym} 1480 1070 0 0 {name=l281 lab=VSS}
N 1480 1020 1510 1020 {lab=VSS}
C {lab_pin.sym} 1510 1020 0 1 {name=l283 lab=VSS}
N 1280 780 1250 780 {lab=yb}
C {lab_pin.sym} 1250 780 0 0 {name=l285 lab=yb}
N 1280 1020 1250 1020 {lab=yb}
C {lab_pin.sym} 1250 1020 0 0 {name=l287 lab=yb}
N 1280 880 1250 880 {lab=s}
C {lab_pin.sym} 1250 880 0 0 {name=l289 lab=s}
N 1440 1020 1410 1020 {lab=s}
C {lab_pin.sym} 1410 1020 0 0 {name=l291 lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 1700 800 0 0 {name=Mo2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 920 0 0 {name=Mo1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 770 1720 750 {lab=VDD}
C {lab_pin.sym} 1720 750 0 0 {name=l295 lab=VDD}
N 1720 800 1750 800 {lab=VDD}
C {lab_pin.sym} 1750 800 0 1 {name=l297 lab=VDD}
N 1720 950 1720 970 {lab=VSS}
C {lab_pin.sym} 1720 970 0 0 {name=l299 lab=VSS}
N 1720 920 1750 920 {lab=VSS}
C {lab_pin.sym} 1750 920 0 1 {name=l301 lab=VSS}
N 1720 830 1720 860 {lab=}
N 1720 860 1720 890 {lab=}
N 1720 860 1770 860 {lab=CMP}
C {lab_pin.sym} 1770 860 0 1 {name=l305 lab=CMP}
N 1680 800 1680 860 {lab=}
N 1680 860 1680 920 {lab=}
N 1680 860 1640 860 {lab=s}
C {lab_pin.sym} 1640 860 0 0 {name=l309 lab=s}
C {capa.sym} 1790 890 0 0 {name=Ccmp m=1 value=2f}
N 1790 920 1790 950 {lab=VSS}
C {lab_pin.sym} 1790 950 0 0 {name=l312 lab=VSS}
N 1770 860 1790 860 {lab=}
T {NOR latch of minimum devices, holds the decision through reset.
A tie or an unresolved decision leaves xb and yb both high,
so s stays low and CMP reads as above} 840 1130 0 0 0.16 0.16 {}
T {wire estimate} 1810 880 0 0 0.12 0.12 {}
