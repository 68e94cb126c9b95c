* vtoi: loop-filter voltage to ring control current, plus an offset mirrored from IBIAS

.subckt vtoi VCTRL IOUT IBIAS VDD VSS

* INPUT PAIR OF UNITS AND DEGENERATION
* The degeneration is a long NMOS in triode, with its gate on VDD.
XMN1A pd VCTRL ns VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2
XMN1B pd VCTRL ns VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2
XMN2 ns VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6

* OUTPUT MIRROR, 1:1
* The mirror is wide because its diode must leave about 0.2 V to the input device at ss and 0.9 V. Its width sets the leakage into IOUT when hot.
XMP1A pd pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XMP1B pd pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XMP1C pd pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XMP1D pd pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XMP2A IOUT pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XMP2B IOUT pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XMP2C IOUT pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XMP2D IOUT pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4

* OFFSET MIRROR, 1:1 FROM THE CURRENT DRAWN OUT OF IBIAS
XMPB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMPO IOUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4

.ends vtoi
