* thyristor_stage: complementary thyristor delay stage with NOR latch

.subckt thyristor_stage IN INB OUT OUTB BN RST VDD VSS

* HALF A, FIRES ON IN RISING
XM1A   qb_a q_a  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.5
XM2A   q_a  qb_a VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=4
XMRPA  qb_a IN   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=2
XMRNA  q_a  rn_a VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMENA  qb_a IN   s_a  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMCSA  s_a  BN   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=4
XINVNA rn_a IN   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XINVPA rn_a IN   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XCLA   qb_a VSS  sky130_fd_pr__cap_mim_m3_1 w=4.5  l=4.5

* HALF B, FIRES ON INB RISING
XM1B   qb_b q_b  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.5
XM2B   q_b  qb_b VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=4
XMRPB  qb_b INB  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=2
XMRNB  q_b  rn_b VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMENB  qb_b INB  s_b  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMCSB  s_b  BN   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=4
XINVNB rn_b INB  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XINVPB rn_b INB  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XCLB   qb_b VSS  sky130_fd_pr__cap_mim_m3_1 w=4.5  l=4.5

* LATCH, OUT = NOR(q_b, OUTB, RST), OUTB = NOR(q_a, OUT)
XNOR3P1 n3a  RST  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35
XNOR3P2 n3b  q_b  n3a  VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35
XNOR3P3 OUT  OUTB n3b  VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35
XNOR3N1 OUT  RST  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XNOR3N2 OUT  q_b  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XNOR3N3 OUT  OUTB VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XNOR2P1 n2a  q_a  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35
XNOR2P2 OUTB OUT  n2a  VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35
XNOR2N1 OUTB q_a  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XNOR2N2 OUTB OUT  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35

.ends thyristor_stage
