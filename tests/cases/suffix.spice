* size with a unit suffix
.subckt suffix A B VDD VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=420n l=1
.ends suffix
