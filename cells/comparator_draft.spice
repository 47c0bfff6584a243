* Comparator with preamplifier, netlist ahead of its schematic
.subckt comparator STROBE INP INN CMP VDD VSS
* preamplifier; the a1n load is 1 % longer so that a tie reads as above
XMa1 a1n INP c1 VSS sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa2 a1p INN c1 VSS sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa3 a1n VSS VDD VDD sky130_fd_pr__pfet_01v8 L=4.04 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa4 a1p VSS VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa5 c1 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* latch input pair and long tail
XMt tail STROBE VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1 p a1p tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 q a1n tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* regeneration
XM3 x y p VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 y x q VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 x y VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 y x VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset
XMrx x STROBE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMry y STROBE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrp p STROBE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrq q STROBE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output buffers
XMixn xb x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMixp xb x VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMiyn yb y VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMiyp yb y VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NOR latch; both inputs high leaves s low, which reads as above
XMl1 n1 xb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl2 s r n1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl3 s xb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl4 s r VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl5 n2 yb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl6 r s n2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl7 r yb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl8 r s VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo1 CMP s VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo2 CMP s VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wire estimates
Ca1p a1p VSS 2f
Ca1n a1n VSS 2f
Cx x VSS 1.5f
Cy y VSS 1.5f
Ccmp CMP VSS 2f
.ends
