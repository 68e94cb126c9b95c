* device with no width
.subckt no_w A B VDD VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1
.ends no_w
