* ring without its bias diode

.subckt thyristor_ring ICTRL RST OUT OUTB VDD VSS

* RING, STAGE 1 TAKES OUTB AND OUT OF STAGE 4
XS1 o4b o4  o1 o1b ICTRL RST VDD VSS thyristor_stage
XS2 o1  o1b o2 o2b ICTRL RST VDD VSS thyristor_stage
XS3 o2  o2b o3 o3b ICTRL RST VDD VSS thyristor_stage
XS4 o3  o3b o4 o4b ICTRL RST VDD VSS thyristor_stage

* OUTPUT BUFFER, ONE INVERTER ON EACH SIDE OF STAGE 4
XBUFNP OUT  o4b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5
XBUFNN OUT  o4b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XBUFBP OUTB o4  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5
XBUFBN OUTB o4  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5

.ends thyristor_ring
