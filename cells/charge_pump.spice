* charge_pump: source-switched up and down current sources with replica-biased mirrors

.subckt charge_pump UP DN OUT IREF VDD VSS

* Every switch is a stack of two 0.42/3 devices, so that the off leakage at ff, 85 C and 1.2 V
* stays near Icp/1000. Each mirror's diode branch holds an always-on copy of the stack, so the
* diode and its output see the same source drop.

* REFERENCE, IREF DRAWN OUT OF THE PMOS DIODE
XRPB1 pb_m  VSS   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3
XRPB2 pb_s  VSS   pb_m  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3
XMPB  IREF  IREF  pb_s  VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=8

* NMOS BIAS
XRPN1 pn_m  VSS   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3
XRPN2 pn_s  VSS   pn_m  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3
XMPN  nbias IREF  pn_s  VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=8
XRNB1 nb_m  VDD   VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3
XRNB2 nb_s  VDD   nb_m  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3
XMNB  nbias nbias nb_s  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=8

* UP SWITCH DRIVE
XINUP upb   UP    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XINUN upb   UP    VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35

* UP SOURCE
XSWP1 up_m  upb   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3
XSWP2 up_s  upb   up_m  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3
XMPU  OUT   IREF  up_s  VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=8

* DOWN SOURCE
XSWN1 dn_m  DN    VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3
XSWN2 dn_s  DN    dn_m  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3
XMND  OUT   nbias dn_s  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=8

.ends charge_pump
