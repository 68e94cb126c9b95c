* device of a kit that is not on this machine
.subckt nokit A B VDD VSS
XM1 A B VSS VSS nokit__nfet_01v8_lvt w=1 l=1
.ends nokit
