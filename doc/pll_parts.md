# PLL parts

## PFD

The phase-frequency detector is the usual tri-state design. Two flip-flops with D held high are clocked by REF and FB, and a NAND of UP and DN clears both through four inverters. It is a transistor-level netlist of nfet_01v8_lvt and pfet_01v8_lvt in cells/pfd.spice, at 1.0 V, and is not laid out in this release.

The flip-flops are static. The reference period is 30.5 us, and a true-single-phase flop would hold a level on a floating node for up to half of it. At ff and 85 C a pfet_01v8_lvt of L = 0.35 um leaks 274 nA per um, which empties a node of a few fF in tens of nanoseconds. Each flop is five NAND2 gates:

- a set gate, NAND of CK and ARM, that pulls Q high on a rising edge,
- the output latch, which RN (active low) clears,
- an arm latch that CK low sets and a set Q clears.

A reset that arrives while CK is still high therefore leaves Q low until the next rising edge. UP and DN are buffered by two inverters each, and UPB and DNB are the inner ones, for the pump's PMOS switches.

| port | direction | function |
|---|---|---|
| REF | in | reference, rising edges compared |
| FB | in | divided ring output, rising edges compared |
| UP, UPB | out | asserted while REF leads, and its complement |
| DN, DNB | out | asserted while FB leads, and its complement |
| VDD, VSS | supply | 0.9 to 1.2 V |

| devices | W/L (um) |
|---|---|
| flop NAND2 gates, NMOS and PMOS | 0.84/0.35 |
| reset NAND2, NMOS and PMOS | 0.84/0.35 |
| output inverters | N 0.84/0.35, P 1.68/0.35 |
| delay inverters 1 to 3 | 0.42/0.35 |
| delay inverter 4 (drives RN of both flops) | 0.84/0.35 |

Speed sets no size here, so every device is near the minimum. The reset pulse is set mostly by the loop itself (NAND, delay, flop clear, output buffers), and four minimum inverters bring it to about 5 ns at ss. We tried channels of 2 um in the first three delay inverters, and the pulse grew to 12.3 ns at tt, longer than the dead zone needs and a longer overlap of the pump's two currents.

### Bench

benches/pfd.sp is a deck bench with no row. The edges come from pulse sources with a 400 ns period instead of 30.5 us. The detector is static and edge-triggered, so the pulses depend only on the edge spacing and the gate delays, and the nodes settle within a few ns of each edge. A run at ss with the real period gave the same reset pulse as one at 400 ns with the same step cap (5.34 ns each). Each output drives 20 fF, a stand-in for the pump's switch gates.

- The reset pulse is the time UP and DN are both above mid-rail with REF and FB aligned.
- For phase errors of 0, 1, 5 and 50 ns each way (REF leads for a positive error), the leading output's width less the phase error is printed, with the transfer error, (UP width - DN width) - phase error. A dead zone would show as a transfer error near the size of the phase error at small errors.
- For a frequency error the FB period is 1.25, then 0.8 times the REF period, and the duty of UP and DN is read over 16 REF periods after four.

A tri-state detector reads a lead of Δ and a lag of a period less Δ as the same edge pattern, and its state at power-up picks one. The lagging input therefore starts a period late. Widths are read in the third period, at mid-rail, and an output that never reaches mid-rail there reads zero. The step cap is 0.1 ns for the widths. A 0.5 ns cap moved them by 0.25 ns at ss, while 0.1 and 0.05 ns agree within 7 ps. The duty runs use a 0.5 ns cap.

The bench reaches signoff through a [[bench]] in signoff/thyristor_ring.toml and a [[cell]] entry with `layout = ""`, so that the deck can instantiate pfd while pfd stays out of [library]. signoff supplies the models, temperature and {vdd} of each corner and the netlist in cells/pfd.spice.

### Results

Commit 1f35bdd, schematic, one thread. The runs took 50 s at tt and 43 s of wall time for ss and ff together (85 CPU s).

    signoff sim signoff/thyristor_ring.toml pfd --corner tt
    signoff sim signoff/thyristor_ring.toml pfd --corner ss,ff

| figure (ns) | tt, 1.0 V, 27 C | ss, 0.9 V, -40 C | ff, 1.2 V, 85 C |
|---|---|---|---|
| reset pulse, edges aligned | 2.510 | 4.936 | 1.546 |
| UP width - phase error, 0 ns | 2.513 | 4.939 | 1.550 |
| UP width - phase error, +1 ns | 2.444 | 4.848 | 1.516 |
| UP width - phase error, +5 ns | 2.451 | 4.868 | 1.518 |
| UP width - phase error, +50 ns | 2.461 | 4.881 | 1.521 |
| DN width - phase error, -1 ns | 2.426 | 4.820 | 1.502 |
| DN width - phase error, -5 ns | 2.426 | 4.823 | 1.503 |
| DN width - phase error, -50 ns | 2.429 | 4.829 | 1.504 |
| largest transfer error, 0 to ±50 ns | 0.008 | 0.012 | 0.008 |

The leading output is wider than the phase error by the reset pulse at every error down to 1 ns, and the transfer error stays below 13 ps, so there is no dead zone down to 1 ns. Errors below 1 ns were not run.

| figure (% of time high) | tt | ss | ff |
|---|---|---|---|
| UP, REF 25 % fast | 61.4 | 61.8 | 61.2 |
| DN, REF 25 % fast | 0.50 | 0.93 | 0.30 |
| UP, REF 20 % slow | 0.66 | 1.25 | 0.38 |
| DN, REF 20 % slow | 63.1 | 63.8 | 62.9 |

With a frequency error only the output of the faster input stays high. The other rises only for the reset pulse at each of its edges.
