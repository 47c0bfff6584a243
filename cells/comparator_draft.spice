* Comparator with preamplifier, netlist ahead of its schematic
.subckt comparator STROBE INP INN CMP VDD VSS
* preamplifier
XMa1 ap INP common VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa2 an INN common VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa3 ap VSS VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa4 an VSS VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa5 common VDD VSS VSS sky130_fd_pr__nfet_01v8 L=15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* latch input pair and tail; ap falls when INP rises, so ap drives the side of y
XMt tail STROBE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1 p an tail VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2 q ap tail VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* regeneration
XM3 x y p VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 y x q VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 x y VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 y x VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset
XMr1 x STROBE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMr2 y STROBE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMr3 p STROBE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMr4 q STROBE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output buffers, equal loads on x and y whatever the latch holds
XMi3n xb x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi3p xb x VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMi4n yb y VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi4p yb y VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
* NOR latch, skewed so that a tie reads as 1
XMla1 n1 yb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMla2 CMP cmpb n1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMla3 CMP yb VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMla4 CMP cmpb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlb1 n2 xb VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlb2 cmpb CMP n2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlb3 cmpb xb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlb4 cmpb CMP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
