v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Regulation gate: STROBE, decision sampling, strength count and run counter} -1000 -900 0 0 0.35 0.35 {}
C {iopin.sym} -1000 -840 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 -800 0 0 {name=p2 lab=VSS}
T {Strobe and sample timing} -1000 -760 0 0 0.3 0.3 {}
C {ipin.sym} -1000 -700 0 0 {name=p3 lab=CLK}
N -1000 -700 -940 -700 {lab=CLK}
C {cells/logic/timing_inverter_slow.sym} -900 -700 0 0 {name=xs1}
C {lab_pin.sym} -900 -730 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} -900 -670 0 0 {name=l5 lab=VSS}
N -860 -700 -820 -700 {lab=delay1}
C {cells/logic/timing_inverter_slow.sym} -780 -700 0 0 {name=xs2}
C {lab_pin.sym} -780 -730 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -780 -670 0 0 {name=l7 lab=VSS}
N -740 -700 -700 -700 {lab=delay2}
C {cells/logic/timing_inverter.sym} -660 -700 0 0 {name=xs3}
C {lab_pin.sym} -660 -730 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} -660 -670 0 0 {name=l9 lab=VSS}
N -620 -700 -580 -700 {lab=strobe_b}
C {cells/logic/timing_inverter_drive.sym} -540 -700 0 0 {name=xs4}
C {lab_pin.sym} -540 -730 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -540 -670 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -840 -700 0 1 {name=l12 lab=delay1}
C {lab_pin.sym} -720 -700 0 1 {name=l13 lab=delay2}
C {lab_pin.sym} -600 -700 0 1 {name=l14 lab=strobe_b}
T {STROBE 1.3 to 1.9 ns after CLK: two slow stages, then a sharp edge into the comparator} -940 -650 0 0 0.15 0.15 {}
N -500 -700 -460 -700 {lab=STROBE}
N -460 -700 -380 -700 {lab=STROBE}
C {opin.sym} -380 -700 0 0 {name=p15 lab=STROBE}
C {capa.sym} -380 -640 0 0 {name=Cw1 m=1 value=5f}
T {wire estimate} -360 -650 0 0 0.15 0.15 {}
N -380 -700 -380 -670 {lab=STROBE}
C {lab_pin.sym} -380 -610 0 1 {name=l16 lab=VSS}
N -460 -700 -460 -560 {lab=STROBE}
N -460 -560 -440 -560 {lab=STROBE}
N -460 -560 -460 -380 {lab=STROBE}
N -460 -380 -440 -380 {lab=STROBE}
C {sky130_fd_pr/pfet_01v8.sym} -420 -560 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 -560 0 1 {name=l17 lab=VDD}
T {precharges the ramp within a nanosecond of STROBE falling} -360 -570 0 0 0.15 0.15 {}
C {lab_pin.sym} -400 -590 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} -400 -470 0 0 {name=R1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -420 -470 0 0 {name=l19 lab=VSS}
T {res_high_po 0.35 x 60 um with the MIM: the sample edge 7.2 to 8.5 ns after STROBE, after the comparator's 5 ns} -370 -480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 -380 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 -380 0 1 {name=l20 lab=VSS}
T {switch in series with the resistor, small against it} -360 -390 0 0 0.15 0.15 {}
C {lab_pin.sym} -400 -350 0 1 {name=l21 lab=VSS}
N -400 -530 -400 -515 {lab=ramp}
N -400 -515 -400 -500 {lab=ramp}
N -400 -440 -400 -410 {lab=ramp_bottom}
C {lab_pin.sym} -400 -425 0 0 {name=l22 lab=ramp_bottom}
N -400 -515 -240 -515 {lab=ramp}
C {lab_pin.sym} -300 -515 0 0 {name=l23 lab=ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 -485 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {72 fF MIM} -210 -495 0 0 0.15 0.15 {}
N -240 -515 -180 -515 {lab=ramp}
C {lab_pin.sym} -240 -455 0 1 {name=l24 lab=VSS}
C {cells/logic/timing_inverter_slow.sym} -140 -515 0 0 {name=xs5}
C {lab_pin.sym} -140 -545 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -140 -485 0 0 {name=l26 lab=VSS}
N -100 -515 -40 -515 {lab=sample_i}
C {lab_pin.sym} -70 -515 0 1 {name=l27 lab=sample_i}
C {cells/logic/timing_inverter.sym} 0 -515 0 0 {name=xs6}
C {lab_pin.sym} 0 -545 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 0 -485 0 0 {name=l29 lab=VSS}
N 40 -515 80 -515 {lab=sample_b}
C {lab_pin.sym} 60 -515 0 1 {name=l30 lab=sample_b}
C {cells/logic/timing_inverter_drive.sym} 120 -515 0 0 {name=xs7}
C {lab_pin.sym} 120 -545 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 120 -485 0 0 {name=l32 lab=VSS}
T {drives the clocks of six flops} 80 -470 0 0 0.15 0.15 {}
N 160 -515 240 -515 {lab=sample}
C {lab_pin.sym} 240 -515 0 1 {name=l33 lab=sample}
C {capa.sym} 240 -455 0 0 {name=Cw2 m=1 value=4f}
T {wire estimate} 260 -465 0 0 0.15 0.15 {}
N 240 -515 240 -485 {lab=sample}
C {lab_pin.sym} 240 -425 0 1 {name=l34 lab=VSS}
T {Enable logic: EN low or TRIM_MODE high resets the count and holds both branches off} -1000 -300 0 0 0.3 0.3 {}
C {ipin.sym} -1000 -200 0 0 {name=p35 lab=TRIM_MODE}
N -1000 -200 -940 -200 {lab=TRIM_MODE}
C {cells/logic/timing_inverter.sym} -900 -200 0 0 {name=xe1}
C {lab_pin.sym} -900 -230 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} -900 -170 0 0 {name=l37 lab=VSS}
N -860 -200 -820 -200 {lab=trim_b}
N -820 -200 -820 -150 {lab=trim_b}
N -820 -150 -780 -150 {lab=trim_b}
C {lab_pin.sym} -820 -200 0 1 {name=l38 lab=trim_b}
C {ipin.sym} -1000 -130 0 0 {name=p39 lab=EN}
N -1000 -130 -780 -130 {lab=EN}
C {cells/logic/timing_nand2.sym} -740 -140 0 0 {name=xe2}
C {lab_pin.sym} -740 -170 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} -740 -110 0 0 {name=l41 lab=VSS}
N -700 -140 -660 -140 {lab=reset}
N -660 -140 -660 -90 {lab=reset}
N -660 -90 -620 -90 {lab=reset}
N -660 -140 -660 -200 {lab=reset}
C {lab_pin.sym} -660 -200 0 1 {name=l42 lab=reset}
C {ipin.sym} -1000 -70 0 0 {name=p43 lab=CMP}
N -1000 -70 -620 -70 {lab=CMP}
C {cells/logic/timing_nor2.sym} -580 -80 0 0 {name=xe3}
C {lab_pin.sym} -580 -110 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} -580 -50 0 0 {name=l45 lab=VSS}
T {pump: a below decision while enabled} -620 -30 0 0 0.15 0.15 {}
N -540 -80 -500 -80 {lab=pump}
N -500 -80 -460 -80 {lab=pump}
C {lab_pin.sym} -500 -80 0 1 {name=l46 lab=pump}
C {cells/logic/timing_inverter.sym} -420 -80 0 0 {name=xe4}
C {lab_pin.sym} -420 -110 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} -420 -50 0 0 {name=l48 lab=VSS}
N -380 -80 -340 -80 {lab=pump_b}
C {lab_pin.sym} -340 -80 0 1 {name=l49 lab=pump_b}
C {capa.sym} -500 -20 0 0 {name=Cw3 m=1 value=2f}
T {wire estimate} -480 -30 0 0 0.15 0.15 {}
N -500 -80 -500 -50 {lab=pump}
C {lab_pin.sym} -500 10 0 1 {name=l50 lab=VSS}
T {Run counter: a Johnson pair counts below decisions, terminal ends the run} -240 -320 0 0 0.3 0.3 {}
T {g0 g1: 00 after an above or reset, 10 and 11 after one and two belows, 01 after the below that ends a run. terminal = g0 g1 pump: the third below in a row} -240 -290 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -220 0 0 {name=l51 lab=g0_b}
N -280 -220 -240 -220 {lab=g0_b}
C {lab_pin.sym} -280 -200 0 0 {name=l52 lab=g1_b}
N -280 -200 -240 -200 {lab=g1_b}
C {lab_pin.sym} -280 -180 0 0 {name=l58 lab=pump_b}
N -280 -180 -240 -180 {lab=pump_b}
C {cells/logic/timing_nor3.sym} -200 -200 0 0 {name=xr1}
C {lab_pin.sym} -200 -230 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} -200 -170 0 0 {name=l54 lab=VSS}
N -160 -200 -100 -200 {lab=terminal}
N -100 -200 -100 -190 {lab=terminal}
N -100 -190 -40 -190 {lab=terminal}
C {lab_pin.sym} -120 -200 0 0 {name=l55 lab=terminal}
C {lab_pin.sym} -80 -210 0 0 {name=l56 lab=pump_b}
N -80 -210 -40 -210 {lab=pump_b}
C {lab_pin.sym} -80 -70 0 0 {name=l57 lab=pump_b}
N -80 -70 -40 -70 {lab=pump_b}
C {lab_pin.sym} -280 -40 0 0 {name=l61 lab=g0_b}
N -280 -40 -240 -40 {lab=g0_b}
C {lab_pin.sym} -280 -20 0 0 {name=l76 lab=g1_b}
N -280 -20 -240 -20 {lab=g1_b}
C {lab_pin.sym} -280 0 0 0 {name=l77 lab=pump_b}
N -280 0 -240 0 {lab=pump_b}
C {cells/logic/timing_nand3.sym} -200 -20 0 0 {name=xr2}
C {lab_pin.sym} -200 -50 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} -200 10 0 0 {name=l60 lab=VSS}
N -160 -20 -120 -20 {lab=no_down}
C {lab_pin.sym} -120 -20 0 1 {name=l78 lab=no_down}
T {no_down = pump + g0 + g1: a below, or an above after a below, keeps k;} -280 30 0 0 0.15 0.15 {}
T {only a second above in a row steps it down} -280 45 0 0 0.15 0.15 {}
C {cells/logic/timing_nor2.sym} 0 -200 0 0 {name=xr3}
C {lab_pin.sym} 0 -230 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 0 -170 0 0 {name=l63 lab=VSS}
N 40 -200 100 -200 {lab=next_g0}
C {lab_pin.sym} 70 -200 0 1 {name=l64 lab=next_g0}
C {cells/logic/timing_flop.sym} 140 -190 0 0 {name=xr5}
C {lab_pin.sym} 140 -220 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 140 -160 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 100 -180 0 0 {name=l67 lab=sample}
C {lab_pin.sym} 180 -190 0 1 {name=l68 lab=g0_q}
C {cells/logic/timing_inverter_slow.sym} 220 -190 0 0 {name=xh5}
C {lab_pin.sym} 220 -220 0 0 {name=lh5a lab=VDD}
C {lab_pin.sym} 220 -160 0 0 {name=lh5b lab=VSS}
N 260 -190 280 -190 {lab=g0_h}
C {lab_pin.sym} 270 -190 0 1 {name=lh5c lab=g0_h}
C {cells/logic/timing_inverter_slow.sym} 320 -190 0 0 {name=xh6}
C {lab_pin.sym} 320 -220 0 0 {name=lh5d lab=VDD}
C {lab_pin.sym} 320 -160 0 0 {name=lh5e lab=VSS}
N 360 -190 380 -190 {lab=g0_b}
C {lab_pin.sym} 380 -190 0 1 {name=lh5f lab=g0_b}
C {lab_pin.sym} 240 -120 0 1 {name=lh5g lab=g0_b}
N 240 -120 -60 -120 {lab=g0_b}
N -60 -120 -60 -50 {lab=g0_b}
N -60 -50 -40 -50 {lab=g0_b}
C {cells/logic/timing_nor2.sym} 0 -60 0 0 {name=xr4}
C {lab_pin.sym} 0 -90 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 0 -30 0 0 {name=l70 lab=VSS}
N 40 -60 100 -60 {lab=next_g1}
C {lab_pin.sym} 70 -60 0 1 {name=l71 lab=next_g1}
C {cells/logic/timing_flop.sym} 140 -50 0 0 {name=xr6}
C {lab_pin.sym} 140 -80 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 140 -20 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 100 -40 0 0 {name=l74 lab=sample}
C {lab_pin.sym} 180 -50 0 1 {name=l75 lab=g1_q}
C {cells/logic/timing_inverter_slow.sym} 220 -50 0 0 {name=xh7}
C {lab_pin.sym} 220 -80 0 0 {name=lh7a lab=VDD}
C {lab_pin.sym} 220 -20 0 0 {name=lh7b lab=VSS}
N 260 -50 280 -50 {lab=g1_h}
C {lab_pin.sym} 270 -50 0 1 {name=lh7c lab=g1_h}
C {cells/logic/timing_inverter_slow.sym} 320 -50 0 0 {name=xh8}
C {lab_pin.sym} 320 -80 0 0 {name=lh7d lab=VDD}
C {lab_pin.sym} 320 -20 0 0 {name=lh7e lab=VSS}
N 360 -50 380 -50 {lab=g1_b}
C {lab_pin.sym} 380 -50 0 1 {name=lh7f lab=g1_b}
T {Strength count: t1 (B or more) and t2 (A and B) hold k as a thermometer. A run that ends steps k up, a second above in a row steps it down, reset sets A and B} -1000 60 0 0 0.3 0.3 {}
T {next_t1_b = !(reset + t2 + no_down (terminal + t1))} -920 60 0 0 0.2 0.2 {}
T {series PMOS 1.26 um, NMOS in series 0.84 um, for edges near a minimum gate} -920 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 160 0 0 {name=MK1P1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 160 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -900 260 0 0 {name=MK1P2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 260 0 1 {name=l77 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -900 380 0 0 {name=MK1P3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 380 0 1 {name=l78 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -760 380 0 0 {name=MK1P4 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -740 380 0 1 {name=l79 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -760 470 0 0 {name=MK1P5 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -740 470 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -900 600 0 0 {name=MK1N1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 600 0 1 {name=l81 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -760 600 0 0 {name=MK1N2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -740 600 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -620 600 0 0 {name=MK1N3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -600 600 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -620 700 0 0 {name=MK1N4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -600 700 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -480 700 0 0 {name=MK1N5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -460 700 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} -920 160 0 0 {name=l86 lab=reset}
C {lab_pin.sym} -920 260 0 0 {name=l87 lab=t2}
C {lab_pin.sym} -920 380 0 0 {name=l88 lab=no_down}
C {lab_pin.sym} -780 380 0 0 {name=l89 lab=terminal}
C {lab_pin.sym} -780 470 0 0 {name=l90 lab=t1}
C {lab_pin.sym} -920 600 0 0 {name=l91 lab=reset}
C {lab_pin.sym} -780 600 0 0 {name=l92 lab=t2}
C {lab_pin.sym} -640 600 0 0 {name=l93 lab=no_down}
C {lab_pin.sym} -640 700 0 0 {name=l94 lab=terminal}
C {lab_pin.sym} -500 700 0 0 {name=l95 lab=t1}
C {lab_pin.sym} -880 130 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} -880 630 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} -740 630 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} -600 730 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} -460 730 0 1 {name=l100 lab=VSS}
N -880 190 -880 230 {lab=k1a}
C {lab_pin.sym} -880 210 0 0 {name=l101 lab=k1a}
N -880 290 -880 320 {lab=k1b}
N -880 320 -880 350 {lab=k1b}
N -880 320 -740 320 {lab=k1b}
N -740 320 -740 350 {lab=k1b}
C {lab_pin.sym} -880 320 0 0 {name=l102 lab=k1b}
N -740 410 -740 440 {lab=k1c}
C {lab_pin.sym} -740 425 0 1 {name=l103 lab=k1c}
N -880 410 -880 520 {lab=next_t1_b}
N -740 500 -740 520 {lab=next_t1_b}
N -880 520 -740 520 {lab=next_t1_b}
N -740 520 -600 520 {lab=next_t1_b}
N -600 520 -340 520 {lab=next_t1_b}
N -880 520 -880 570 {lab=next_t1_b}
N -740 520 -740 570 {lab=next_t1_b}
N -600 520 -600 570 {lab=next_t1_b}
C {lab_pin.sym} -420 520 0 1 {name=l104 lab=next_t1_b}
N -600 630 -600 650 {lab=k1m}
N -600 650 -600 670 {lab=k1m}
N -600 650 -460 650 {lab=k1m}
N -460 650 -460 670 {lab=k1m}
C {lab_pin.sym} -600 650 0 0 {name=l105 lab=k1m}
C {cells/logic/timing_flop.sym} -300 530 0 0 {name=xk1}
C {lab_pin.sym} -300 500 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} -300 560 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} -340 540 0 0 {name=l108 lab=sample}
C {lab_pin.sym} -260 530 0 1 {name=l109 lab=t1_q}
C {cells/logic/timing_inverter_slow.sym} -220 530 0 0 {name=xh1}
C {lab_pin.sym} -220 500 0 0 {name=lh1a lab=VDD}
C {lab_pin.sym} -220 560 0 0 {name=lh1b lab=VSS}
N -180 530 -160 530 {lab=t1_h}
C {lab_pin.sym} -170 530 0 1 {name=lh1c lab=t1_h}
C {cells/logic/timing_inverter_slow.sym} -120 530 0 0 {name=xh2}
C {lab_pin.sym} -120 500 0 0 {name=lh1d lab=VDD}
C {lab_pin.sym} -120 560 0 0 {name=lh1e lab=VSS}
N -80 530 -60 530 {lab=t1}
C {lab_pin.sym} -60 530 0 1 {name=lh1f lab=t1}
T {t1 and t2, g0_b and g1_b reach the logic through two slow inverters, so that each flop's D holds past the sample edge} -340 590 0 0 0.15 0.15 {}
T {next_t2_b = !(reset + no_down (t2 + terminal t1))} -20 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MK2P1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 260 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 380 0 0 {name=MK2P2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 380 0 1 {name=l111 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 140 380 0 0 {name=MK2P3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 380 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 140 480 0 0 {name=MK2P4 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 480 0 1 {name=l113 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 480 0 0 {name=MK2P5 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 480 0 1 {name=l114 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MK2N1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 600 0 1 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 600 0 0 {name=MK2N2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 600 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 700 0 0 {name=MK2N3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 700 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 700 0 0 {name=MK2N4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 700 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 800 0 0 {name=MK2N5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 800 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l120 lab=reset}
C {lab_pin.sym} -20 380 0 0 {name=l121 lab=no_down}
C {lab_pin.sym} 120 380 0 0 {name=l122 lab=t2}
C {lab_pin.sym} 120 480 0 0 {name=l123 lab=terminal}
C {lab_pin.sym} 240 480 0 0 {name=l124 lab=t1}
C {lab_pin.sym} -20 600 0 0 {name=l125 lab=reset}
C {lab_pin.sym} 120 600 0 0 {name=l126 lab=no_down}
C {lab_pin.sym} 120 700 0 0 {name=l127 lab=t2}
C {lab_pin.sym} 260 700 0 0 {name=l128 lab=terminal}
C {lab_pin.sym} 260 800 0 0 {name=l129 lab=t1}
C {lab_pin.sym} 20 230 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 160 730 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 300 830 0 1 {name=l133 lab=VSS}
N 20 290 20 320 {lab=k2a}
N 20 320 20 350 {lab=k2a}
N 20 320 160 320 {lab=k2a}
N 160 320 160 350 {lab=k2a}
C {lab_pin.sym} 20 320 0 0 {name=l134 lab=k2a}
N 160 410 160 430 {lab=k2b}
N 160 430 160 450 {lab=k2b}
N 160 430 280 430 {lab=k2b}
N 280 430 280 450 {lab=k2b}
C {lab_pin.sym} 160 430 0 0 {name=l135 lab=k2b}
N 20 410 20 520 {lab=next_t2_b}
N 160 510 160 520 {lab=next_t2_b}
N 280 510 280 520 {lab=next_t2_b}
N 20 520 160 520 {lab=next_t2_b}
N 160 520 280 520 {lab=next_t2_b}
N 280 520 560 520 {lab=next_t2_b}
N 20 520 20 570 {lab=next_t2_b}
N 160 520 160 570 {lab=next_t2_b}
C {lab_pin.sym} 480 520 0 1 {name=l136 lab=next_t2_b}
N 160 630 160 650 {lab=k2m}
N 160 650 160 670 {lab=k2m}
N 160 650 300 650 {lab=k2m}
N 300 650 300 670 {lab=k2m}
C {lab_pin.sym} 160 650 0 0 {name=l137 lab=k2m}
N 300 730 300 770 {lab=k2n}
C {lab_pin.sym} 300 750 0 1 {name=l138 lab=k2n}
C {cells/logic/timing_flop.sym} 600 530 0 0 {name=xk2}
C {lab_pin.sym} 600 500 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 600 560 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 560 540 0 0 {name=l141 lab=sample}
C {lab_pin.sym} 640 530 0 1 {name=l142 lab=t2_q}
C {cells/logic/timing_inverter_slow.sym} 680 530 0 0 {name=xh3}
C {lab_pin.sym} 680 500 0 0 {name=lh3a lab=VDD}
C {lab_pin.sym} 680 560 0 0 {name=lh3b lab=VSS}
N 720 530 740 530 {lab=t2_h}
C {lab_pin.sym} 730 530 0 1 {name=lh3c lab=t2_h}
C {cells/logic/timing_inverter_slow.sym} 780 530 0 0 {name=xh4}
C {lab_pin.sym} 780 500 0 0 {name=lh3d lab=VDD}
C {lab_pin.sym} 780 560 0 0 {name=lh3e lab=VSS}
N 820 530 840 530 {lab=t2}
C {lab_pin.sym} 840 530 0 1 {name=lh3f lab=t2}
T {Branch enables: A for strengths A and A+B, B for B and A+B, both off on a skip} 400 -320 0 0 0.3 0.3 {}
C {lab_pin.sym} 480 -200 0 0 {name=l143 lab=t1}
N 480 -200 520 -200 {lab=t1}
N 520 -200 560 -200 {lab=t1}
C {cells/logic/timing_inverter.sym} 600 -200 0 0 {name=xb1}
C {lab_pin.sym} 600 -230 0 0 {name=l144 lab=VDD}
C {lab_pin.sym} 600 -170 0 0 {name=l145 lab=VSS}
N 520 -200 520 -240 {lab=t1}
N 520 -240 740 -240 {lab=t1}
N 740 -240 740 -220 {lab=t1}
N 740 -220 760 -220 {lab=t1}
N 640 -200 680 -200 {lab=t1_b}
C {lab_pin.sym} 680 -200 0 1 {name=l146 lab=t1_b}
C {lab_pin.sym} 480 -120 0 0 {name=l147 lab=t2}
N 480 -120 560 -120 {lab=t2}
C {cells/logic/timing_inverter.sym} 600 -120 0 0 {name=xb2}
C {lab_pin.sym} 600 -150 0 0 {name=l148 lab=VDD}
C {lab_pin.sym} 600 -90 0 0 {name=l149 lab=VSS}
N 640 -120 700 -120 {lab=t2_b}
N 700 -120 700 -200 {lab=t2_b}
N 700 -200 760 -200 {lab=t2_b}
C {lab_pin.sym} 670 -120 0 1 {name=l150 lab=t2_b}
C {lab_pin.sym} 720 -180 0 0 {name=l151 lab=pump_b}
N 720 -180 760 -180 {lab=pump_b}
C {cells/logic/timing_aoi21.sym} 800 -200 0 0 {name=xb3}
C {lab_pin.sym} 800 -230 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 800 -170 0 0 {name=l153 lab=VSS}
N 840 -200 900 -200 {lab=next_ea}
C {lab_pin.sym} 870 -200 0 1 {name=l154 lab=next_ea}
C {cells/logic/timing_flop.sym} 940 -190 0 0 {name=xb5}
C {lab_pin.sym} 940 -220 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 940 -160 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 900 -180 0 0 {name=l157 lab=sample}
N 980 -190 1020 -190 {lab=ea_b}
C {lab_pin.sym} 1000 -190 0 1 {name=l158 lab=ea_b}
C {cells/logic/timing_inverter_drive.sym} 1060 -190 0 0 {name=xb7}
C {lab_pin.sym} 1060 -220 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 1060 -160 0 0 {name=l160 lab=VSS}
T {static drive for the pin, the latch in clockgen and its wire} 1000 -140 0 0 0.15 0.15 {}
N 1100 -190 1180 -190 {lab=EA}
C {opin.sym} 1180 -190 0 0 {name=p161 lab=EA}
C {lab_pin.sym} 720 -50 0 0 {name=l162 lab=pump_b}
N 720 -50 760 -50 {lab=pump_b}
C {lab_pin.sym} 720 -30 0 0 {name=l163 lab=t1_b}
N 720 -30 760 -30 {lab=t1_b}
C {cells/logic/timing_nor2.sym} 800 -40 0 0 {name=xb4}
C {lab_pin.sym} 800 -70 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 800 -10 0 0 {name=l165 lab=VSS}
N 840 -40 900 -40 {lab=next_eb}
C {lab_pin.sym} 870 -40 0 1 {name=l166 lab=next_eb}
C {cells/logic/timing_flop.sym} 940 -30 0 0 {name=xb6}
C {lab_pin.sym} 940 -60 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 900 -20 0 0 {name=l169 lab=sample}
N 980 -30 1020 -30 {lab=eb_b}
C {lab_pin.sym} 1000 -30 0 1 {name=l170 lab=eb_b}
C {cells/logic/timing_inverter_drive.sym} 1060 -30 0 0 {name=xb8}
C {lab_pin.sym} 1060 -60 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l172 lab=VSS}
N 1100 -30 1180 -30 {lab=EB}
C {opin.sym} 1180 -30 0 0 {name=p173 lab=EB}
