* node after the parameters
.subckt garbled_order A B VDD VSS
XM1 A B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 VSS
.ends garbled_order
