* channel below the project's least length
.subckt short_l A B VDD VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.34
.ends short_l
