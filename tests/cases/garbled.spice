* device line with a broken parameter
.subckt garbled A B VDD VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l==1
.ends garbled
