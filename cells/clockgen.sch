v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock generator: one non-overlap generator, gated per branch} -900 -620 0 0 0.35 0.35 {}
C {ipin.sym} -900 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} 300 -420 0 0 {name=p2 lab=EA}
C {ipin.sym} 300 420 0 0 {name=p3 lab=EB}
C {opin.sym} 900 -500 0 0 {name=p4 lab=PHI1A}
C {opin.sym} 900 -340 0 0 {name=p5 lab=PHI2A}
C {opin.sym} 900 340 0 0 {name=p6 lab=PHI1B}
C {opin.sym} 900 500 0 0 {name=p7 lab=PHI2B}
C {iopin.sym} -900 -560 0 0 {name=p8 lab=VDD}
C {iopin.sym} -900 -520 0 0 {name=p9 lab=VSS}
T {CLK buffer} -860 -80 0 0 0.25 0.25 {}
N -900 0 -840 0 {lab=CLK}
C {cells/logic/timing_inverter.sym} -800 0 0 0 {name=xc1}
C {lab_pin.sym} -800 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -800 30 0 0 {name=l11 lab=VSS}
N -760 0 -720 0 {lab=clock_b}
N -720 0 -680 0 {lab=clock_b}
C {cells/logic/timing_inverter.sym} -640 0 0 0 {name=xc2}
C {lab_pin.sym} -640 -30 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} -640 30 0 0 {name=l13 lab=VSS}
N -600 0 -560 0 {lab=clock}
C {capa.sym} -560 60 0 0 {name=Cw3 m=1 value=2f}
T {wire estimate} -540 50 0 0 0.15 0.15 {}
N -560 0 -560 30 {lab=clock}
C {lab_pin.sym} -560 90 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -560 0 0 1 {name=l15 lab=clock}
N -720 0 -720 60 {lab=clock_b}
C {lab_pin.sym} -720 60 0 1 {name=l16 lab=clock_b}
T {Phase generation} -900 -440 0 0 0.3 0.3 {}
T {Phase 1 starts when the ramp falls through the slow inverter, about 14 ns after CLK rises} -520 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -460 -380 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -440 -380 0 1 {name=l17 lab=VDD}
T {precharges the ramp in about 1 ns} -400 -390 0 0 0.15 0.15 {}
C {lab_pin.sym} -440 -410 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} -440 -290 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -460 -290 0 0 {name=l19 lab=VSS}
T {res_high_po, 0.35 x 100 um: its R and the MIM C rise together at ff, where the logic is fast, so the delay spreads less than the logic (13.6 to 17.3 ns)} -410 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -460 -200 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -440 -200 0 1 {name=l20 lab=VSS}
T {switch in series with the resistor} -400 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} -440 -170 0 1 {name=l21 lab=VSS}
N -440 -350 -440 -335 {lab=ramp1}
N -440 -335 -440 -320 {lab=ramp1}
N -440 -335 -320 -335 {lab=ramp1}
C {lab_pin.sym} -440 -335 0 0 {name=l22 lab=ramp1}
N -440 -260 -440 -230 {lab=ramp1_bottom}
C {lab_pin.sym} -440 -245 0 0 {name=l23 lab=ramp1_bottom}
N -480 -380 -520 -380 {lab=clock}
N -520 -380 -520 -200 {lab=clock}
N -520 -200 -480 -200 {lab=clock}
N -520 -200 -560 -200 {lab=clock}
C {lab_pin.sym} -560 -200 0 0 {name=l24 lab=clock}
C {sky130_fd_pr/cap_mim_m3_1.sym} -320 -295 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {98 fF MIM} -290 -305 0 0 0.15 0.15 {}
N -320 -335 -320 -325 {lab=ramp1}
C {lab_pin.sym} -320 -265 0 1 {name=l25 lab=VSS}
N -320 -335 -220 -335 {lab=ramp1}
N -220 -335 -220 -300 {lab=ramp1}
N -220 -300 -180 -300 {lab=ramp1}
C {cells/logic/timing_inverter_slow.sym} -140 -300 0 0 {name=xp1a}
C {lab_pin.sym} -140 -330 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} -140 -270 0 0 {name=l27 lab=VSS}
T {long channels: little crowbar current on the slow ramp} -180 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 -300 0 0 {name=l28 lab=late1}
N -100 -300 -60 -300 {lab=late1}
N -60 -300 -60 -310 {lab=late1}
N -60 -310 -20 -310 {lab=late1}
C {cells/logic/timing_nand2.sym} 20 -300 0 0 {name=xp1b}
C {lab_pin.sym} 20 -330 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=l30 lab=VSS}
N -20 -290 -60 -290 {lab=clock}
N -60 -290 -60 -240 {lab=clock}
C {lab_pin.sym} -60 -240 0 0 {name=l31 lab=clock}
N 60 -300 120 -300 {lab=phase1_b}
C {lab_pin.sym} 120 -300 0 1 {name=l32 lab=phase1_b}
C {capa.sym} 120 -240 0 0 {name=Cw1 m=1 value=2f}
T {wire estimate} 140 -250 0 0 0.15 0.15 {}
N 120 -300 120 -270 {lab=phase1_b}
C {lab_pin.sym} 120 -210 0 1 {name=l33 lab=VSS}
T {Phase 2 follows the fall of phase 1 by the non-overlap, 3.9 to 4.4 ns} -520 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -460 220 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -440 220 0 1 {name=l34 lab=VDD}
T {precharges the ramp in about 1 ns} -400 210 0 0 0.15 0.15 {}
C {lab_pin.sym} -440 190 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} -440 310 0 0 {name=R2 W=0.35 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -460 310 0 0 {name=l36 lab=VSS}
T {res_high_po, 0.35 x 38 um, sets the non-overlap} -410 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -460 400 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -440 400 0 1 {name=l37 lab=VSS}
T {switch in series with the resistor} -400 390 0 0 0.15 0.15 {}
C {lab_pin.sym} -440 430 0 1 {name=l38 lab=VSS}
N -440 250 -440 265 {lab=ramp2}
N -440 265 -440 280 {lab=ramp2}
N -440 265 -320 265 {lab=ramp2}
C {lab_pin.sym} -440 265 0 0 {name=l39 lab=ramp2}
N -440 340 -440 370 {lab=ramp2_bottom}
C {lab_pin.sym} -440 355 0 0 {name=l40 lab=ramp2_bottom}
N -480 220 -520 220 {lab=clock_b}
N -520 220 -520 400 {lab=clock_b}
N -520 400 -480 400 {lab=clock_b}
N -520 400 -560 400 {lab=clock_b}
C {lab_pin.sym} -560 400 0 0 {name=l41 lab=clock_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} -320 305 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {50 fF MIM} -290 295 0 0 0.15 0.15 {}
N -320 265 -320 275 {lab=ramp2}
C {lab_pin.sym} -320 335 0 1 {name=l42 lab=VSS}
N -320 265 -220 265 {lab=ramp2}
N -220 265 -220 300 {lab=ramp2}
N -220 300 -180 300 {lab=ramp2}
C {cells/logic/timing_inverter_slow.sym} -140 300 0 0 {name=xp2a}
C {lab_pin.sym} -140 270 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} -140 330 0 0 {name=l44 lab=VSS}
T {long channels: little crowbar current on the slow ramp} -180 350 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 300 0 0 {name=l45 lab=late2}
N -100 300 -60 300 {lab=late2}
N -60 300 -60 290 {lab=late2}
N -60 290 -20 290 {lab=late2}
C {cells/logic/timing_nand2.sym} 20 300 0 0 {name=xp2b}
C {lab_pin.sym} 20 270 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 20 330 0 0 {name=l47 lab=VSS}
N -20 310 -60 310 {lab=clock_b}
N -60 310 -60 360 {lab=clock_b}
C {lab_pin.sym} -60 360 0 0 {name=l48 lab=clock_b}
N 60 300 120 300 {lab=phase2_b}
C {lab_pin.sym} 120 300 0 1 {name=l49 lab=phase2_b}
C {capa.sym} 120 360 0 0 {name=Cw2 m=1 value=2f}
T {wire estimate} 140 350 0 0 0.15 0.15 {}
N 120 300 120 330 {lab=phase2_b}
C {lab_pin.sym} 120 390 0 1 {name=l50 lab=VSS}
T {Per-branch gating: the enables pass only while CLK is high and both phases are low} 220 -140 0 0 0.25 0.25 {}
C {lab_pin.sym} 200 -40 0 0 {name=l51 lab=phase1_b}
N 200 -40 240 -40 {lab=phase1_b}
N 240 -40 240 -20 {lab=phase1_b}
N 240 -20 260 -20 {lab=phase1_b}
C {lab_pin.sym} 200 40 0 0 {name=l52 lab=phase2_b}
N 200 40 240 40 {lab=phase2_b}
N 240 40 240 0 {lab=phase2_b}
N 240 0 260 0 {lab=phase2_b}
C {lab_pin.sym} 200 80 0 0 {name=l53 lab=clock}
N 200 80 250 80 {lab=clock}
N 250 80 250 20 {lab=clock}
N 250 20 260 20 {lab=clock}
C {cells/logic/timing_nand3.sym} 300 0 0 0 {name=xw1}
C {lab_pin.sym} 300 -30 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 300 30 0 0 {name=l55 lab=VSS}
N 340 0 380 0 {lab=window_b}
N 380 0 420 0 {lab=window_b}
C {cells/logic/timing_inverter.sym} 460 0 0 0 {name=xw2}
C {lab_pin.sym} 460 -30 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 460 30 0 0 {name=l57 lab=VSS}
N 500 0 540 0 {lab=window}
C {lab_pin.sym} 540 0 0 1 {name=l58 lab=window}
N 380 0 380 -60 {lab=window_b}
C {lab_pin.sym} 380 -60 0 1 {name=l59 lab=window_b}
T {Output NORs: each phase drives five minimum driver inputs and 5 fF of wire (15 fF)} 620 -600 0 0 0.2 0.2 {}
N 300 -420 420 -420 {lab=EA}
N 420 -420 420 -220 {lab=EA}
N 420 -220 460 -220 {lab=EA}
C {cells/logic/timing_latch.sym} 500 -200 0 0 {name=xa1}
C {lab_pin.sym} 500 -230 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 500 -170 0 0 {name=l61 lab=VSS}
T {static latch, takes its enable only in the window} 440 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 -200 0 0 {name=l62 lab=window}
N 440 -200 460 -200 {lab=window}
C {lab_pin.sym} 440 -180 0 0 {name=l63 lab=window_b}
N 440 -180 460 -180 {lab=window_b}
C {cells/logic/timing_nor2_drive.sym} 760 -500 0 0 {name=xa2}
C {lab_pin.sym} 760 -530 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 760 -470 0 0 {name=l65 lab=VSS}
C {cells/logic/timing_nor2_drive.sym} 760 -340 0 0 {name=xa3}
C {lab_pin.sym} 760 -370 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 760 -310 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 680 -510 0 0 {name=l68 lab=phase1_b}
N 680 -510 720 -510 {lab=phase1_b}
C {lab_pin.sym} 680 -350 0 0 {name=l69 lab=phase2_b}
N 680 -350 720 -350 {lab=phase2_b}
N 540 -200 600 -200 {lab=enable_a_b}
C {lab_pin.sym} 600 -200 0 1 {name=l70 lab=enable_a_b}
N 600 -200 600 -330 {lab=enable_a_b}
N 600 -330 600 -490 {lab=enable_a_b}
N 600 -330 720 -330 {lab=enable_a_b}
N 600 -490 720 -490 {lab=enable_a_b}
N 800 -500 900 -500 {lab=PHI1A}
N 800 -340 900 -340 {lab=PHI2A}
N 300 420 420 420 {lab=EB}
N 420 420 420 180 {lab=EB}
N 420 180 460 180 {lab=EB}
C {cells/logic/timing_latch.sym} 500 200 0 0 {name=xb1}
C {lab_pin.sym} 500 170 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 500 230 0 0 {name=l72 lab=VSS}
T {static latch, takes its enable only in the window} 440 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 200 0 0 {name=l73 lab=window}
N 440 200 460 200 {lab=window}
C {lab_pin.sym} 440 220 0 0 {name=l74 lab=window_b}
N 440 220 460 220 {lab=window_b}
C {cells/logic/timing_nor2_drive.sym} 760 340 0 0 {name=xb2}
C {lab_pin.sym} 760 310 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 760 370 0 0 {name=l76 lab=VSS}
C {cells/logic/timing_nor2_drive.sym} 760 500 0 0 {name=xb3}
C {lab_pin.sym} 760 470 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 760 530 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 680 330 0 0 {name=l79 lab=phase1_b}
N 680 330 720 330 {lab=phase1_b}
C {lab_pin.sym} 680 490 0 0 {name=l80 lab=phase2_b}
N 680 490 720 490 {lab=phase2_b}
N 540 200 600 200 {lab=enable_b_b}
C {lab_pin.sym} 600 200 0 1 {name=l81 lab=enable_b_b}
N 600 200 600 350 {lab=enable_b_b}
N 600 350 600 510 {lab=enable_b_b}
N 600 350 720 350 {lab=enable_b_b}
N 600 510 720 510 {lab=enable_b_b}
N 800 340 900 340 {lab=PHI1B}
N 800 500 900 500 {lab=PHI2B}
