* half A with the reset NMOS continued over two lines
.subckt thyristor_stage IN INB OUT OUTB BN RST VDD VSS
XM1A   qb_a q_a  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=1
XM2A   q_a  qb_a VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=4
XMRPA  qb_a IN   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
XMRNA  q_a  rn_a VSS  VSS sky130_fd_pr__nfet_01v8_lvt
* size on the next line
+ w=0.5 l=0.35
XCLA   qb_a VSS  sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
.ends thyristor_stage
