* half A with its reset NMOS split in two
.subckt thyristor_stage IN INB OUT OUTB BN RST VDD VSS
XM1A   qb_a q_a  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=1
XM2A   q_a  qb_a VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=4
XMRPA  qb_a IN   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
XMRNA1 q_a  rn_a VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMRNA2 VSS  rn_a q_a  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XINVNA rn_a IN   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XINVPA rn_a IN   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
.ends thyristor_stage
