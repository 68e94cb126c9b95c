* multiplier on a device
.subckt multiplier A B VDD VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2
.ends multiplier
