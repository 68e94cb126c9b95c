* continuation lines and a trailing comment
.subckt continued A B VDD VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt
+ w=0.42 l=0.5 $ folded line
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends continued
