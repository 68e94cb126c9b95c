* pfd: tri-state phase-frequency detector with delayed reset

.subckt pfd_flop CK RN Q VDD VSS

* SET, SN = NAND(CK, ARM)
XSNP1 sn   CK   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XSNP2 sn   arm  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XSNN1 sn   CK   sn1  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
XSNN2 sn1  arm  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35

* OUTPUT LATCH, Q = NAND(SN, QB), QB = NAND(Q, RN)
XQP1  Q    sn   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XQP2  Q    qb   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XQN1  Q    sn   q1   VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
XQN2  q1   qb   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
XQBP1 qb   Q    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XQBP2 qb   RN   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XQBN1 qb   Q    qb1  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
XQBN2 qb1  RN   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35

* ARM LATCH, ARM = NAND(CK, ARMB), ARMB = NAND(ARM, QB)
* CK low arms the flop and a set Q disarms it, so a reset while CK is still high
* leaves Q low until the next rising edge.
XAP1  arm  CK   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XAP2  arm  armb VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XAN1  arm  CK   a1   VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
XAN2  a1   armb VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
XABP1 armb arm  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XABP2 armb qb   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XABN1 armb arm  ab1  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
XABN2 ab1  qb   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35

.ends pfd_flop

.subckt pfd REF FB UP UPB DN DNB VDD VSS

* FLOPS
XREF REF rn q_up VDD VSS pfd_flop
XFB  FB  rn q_dn VDD VSS pfd_flop

* OUTPUT BUFFERS
XUPBP UPB  q_up VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
XUPBN UPB  q_up VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
XUPP  UP   UPB  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
XUPN  UP   UPB  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
XDNBP DNB  q_dn VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
XDNBN DNB  q_dn VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
XDNP  DN   DNB  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
XDNN  DN   DNB  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35

* RESET GATE, BOTH = NAND(UP, DN)
XBOTHP1 both UP   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XBOTHP2 both DN   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XBOTHN1 both UP   both1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
XBOTHN2 both1 DN  VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35

* RESET DELAY, FOUR INVERTERS
XD1P d1   both VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XD1N d1   both VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XD2P d2   d1   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XD2N d2   d1   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XD3P d3   d2   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XD3N d3   d2   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XD4P rn   d3   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XD4N rn   d3   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35

.ends pfd
