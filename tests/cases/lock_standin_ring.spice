* Stand-in ring for the lock deck: OUT is an ideal square wave at the PLL's target until
* outstop, and ICTRL ends in a resistor
.subckt thyristor_ring ICTRL RST OUT OUTB VDD VSS
RBIAS ICTRL VSS 1meg
VOSC osc VSS pulse(0 1 1u 1n 1n {0.5/1048576 - 1n} {1/1048576})
BOUT OUT VSS v = v(osc) * (time < outstop ? 1 : 0)
BOUTB OUTB VSS v = 1 - v(OUT, VSS)
.ends thyristor_ring
