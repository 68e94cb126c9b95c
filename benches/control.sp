thyristor ring held in preset, the control current that reaches its bias diode

* RUN SETTINGS
* benches/ring.tcl sets the reference for each step of its search.
.param ictrl=100n
.param mirror_vdd={vdd}

* SUPPLIES
* RST high holds every OUT low, so the ring draws no switching current.
VDD vdd 0 {vdd}
VSS vss 0 0
VMIRROR vmirror 0 {mirror_vdd}
VRST rst 0 {vdd}

* CONTROL CURRENT MIRROR
* The same mirror as benches/ring.sp, so its copy ratio is the one the ring runs see.
IREF gate_p vss {ictrl}
XMPD gate_p gate_p vmirror vmirror sky130_fd_pr__pfet_01v8_lvt w=16 l=8
XMPO mirrored gate_p vmirror vmirror sky130_fd_pr__pfet_01v8_lvt w=16 l=8
VSENSE mirrored ictrl 0

* RING
XDUT ictrl rst out outb vdd vss thyristor_ring
CDIVP out vss 5f
CDIVN outb vss 5f

.control
set num_threads=1
op
let control = i(vsense)
echo "control = $&control" >> results.txt
.endc

.end
