# PLL parts

## Charge pump

The charge pump (cell `charge_pump`, cells/charge_pump.spice) is a pair of source-switched current sources. An up current flows from a PMOS mirror output into OUT while UP is high, and a down current flows from OUT into an NMOS mirror output while DN is high. Each switch sits between the rail and the source of its mirror output, so the switch sees the full gate drive when it is on and its drop does not come off the output range. The reference current is drawn out of IREF through a PMOS diode. A second PMOS branch feeds the NMOS diode, so the reference leaves the NMOS diode with the lower gate voltage on top of the PMOS mirror, which is what still fits at ss, 0.9 V and -40 C. Every diode branch holds an always-on copy of the switch stack, so that a diode and its output see the same source drop.

| port | direction | description |
|---|---|---|
| UP, DN | input | from the PFD, active high, 1.0 V logic; UP is inverted inside the cell |
| OUT | output | to the loop filter |
| IREF | input | reference current Icp, drawn out of the pin by the V-to-I side or a bench source |
| VDD, VSS | supply | 1.0 V nominal |

| devices | W/L (um) | role |
|---|---|---|
| XMPB, XMPN, XMPU | 4/8 | PMOS diode, NMOS-bias branch, up output |
| XMNB, XMND | 2/8 | NMOS diode, down output |
| XSWP1-2, XSWN1-2 | 0.42/3, two in series | up and down switches |
| XRPB1-2, XRPN1-2, XRNB1-2 | 0.42/3, two in series | always-on copies of the switches in the diode branches |
| XINUP, XINUN | 0.42/0.35 (both) | inverter making the up switch gate |

The switch length sets a trade. At ff, 85 C and 1.2 V the off stack leaks into OUT, and R2-3 of the design review asks for Icp of at least 1000 times that leakage. At ss, 0.9 V and -40 C the same stack, gate fully on, must still carry Icp. A stack of two 0.42/2 devices leaked 243 pA, two 0.42/3 leaked 141 pA and two 0.42/4 leaked 98 pA, while at ss the 0.42/4 stack no longer carried 100 nA and a stack of three 0.42/3 carried only 69 nA of 100 nA. We took two 0.42/3 devices and Icp = 150 nA.

### Measured figures

The bench (benches/pump.sp, bench `pump` in signoff/thyristor_ring.toml) holds OUT with a voltage source and sweeps it from 0 to VDD in 10 mV steps. Three copies of the pump sit on OUT, one with UP high, one with DN high and one with both low, each with its own 150 nA reference. Mismatch is (up - down) over their mean. The matched range is the span of OUT around the best matched point where the mismatch stays within 5 %. The leakage is the net current into OUT with both switches off, at its largest between 0.1 V and 0.1 V below VDD. The ff corner of the specification is ff, 85 C and 1.2 V, so the ff run gives the leakage figure of R2-3 directly.

Run: `signoff sim signoff/thyristor_ring.toml pump --corner tt` (and `--corner ss`, `--corner ff`) on commit ab4ece4, schematic of the pump.

| OUT (V) | tt up (nA) | tt down (nA) | tt mismatch (%) | ss up (nA) | ss down (nA) | ss mismatch (%) | ff up (nA) | ff down (nA) | ff mismatch (%) |
|---|---|---|---|---|---|---|---|---|---|
| 0.2 | 150.3 | 145.0 | 3.6 | 111.4 | 103.9 | 7.0 | 151.2 | 146.8 | 3.0 |
| 0.3 | 150.1 | 146.8 | 2.2 | 110.9 | 105.5 | 5.1 | 151.0 | 148.7 | 1.5 |
| 0.4 | 149.9 | 148.3 | 1.1 | 110.3 | 106.8 | 3.2 | 150.8 | 150.2 | 0.4 |
| 0.5 | 149.7 | 149.7 | 0.0 | 109.4 | 108.2 | 1.2 | 150.6 | 151.5 | -0.6 |
| 0.6 | 149.3 | 151.0 | -1.1 | 107.4 | 109.5 | -1.9 | 150.4 | 152.8 | -1.6 |
| 0.7 | 148.5 | 152.3 | -2.6 | 99.0 | 110.7 | -11.2 | 150.1 | 154.1 | -2.6 |
| 0.8 | 143.8 | 153.7 | -6.6 | 67.4 | 112.0 | -49.7 | 149.7 | 155.3 | -3.7 |

| figure | tt (1.0 V, 27 C) | ss (0.9 V, -40 C) | ff (1.2 V, 85 C) |
|---|---|---|---|
| matched range, 5 % (V) | 0.15 to 0.77 | 0.31 to 0.65 | 0.15 to 0.89 |
| least current in that range (nA) | 143.2 | 104.7 | 144.7 |
| largest leakage into OUT (pA) | 0.28 | 0.003 | 141.1 |
| Icp over leakage | 505800 | 3.9e7 | 1025 |

- The mismatch falls by about 1.2 % for every 100 mV of OUT, because neither output has a cascode. Within 2 % the range is about 0.32 to 0.66 V at tt and 0.47 to 0.60 V at ss.
- At ss the pump delivers about 108 nA of the 150 nA reference, because the 0.42/3 stacks in the diode branches are near the end of their drive at 0.9 V and -40 C.
- At ff the ratio of 1025 meets the 1000 of R2-3 with 2.5 % to spare, and the leakage is almost flat over OUT because the off stack, not OUT, holds the drop.

Not yet measured: the V-to-I leakage, which R2-3 adds to the pump's, mismatch between devices (samples), and transient charge sharing and injection at the switch edges.

## V-to-I

The V-to-I turns the loop-filter voltage VCTRL into the ring's control current. An NMOS input device with a triode NMOS as source degeneration pulls current from a PMOS diode, and a 1:1 PMOS mirror sources that current into the ring's ICTRL pin. A second 1:1 PMOS mirror adds the offset current, which it copies from a reference current drawn out of IBIAS. The reference is not part of the cell. The benches take it from an ideal 10 nA source, and the PLL must provide it. The cell is not laid out in this release, so it stays out of the library of the sign-off configuration.

| port | direction | function |
|---|---|---|
| VCTRL | in | loop-filter voltage, 0.2 V to 0.8 V in normal operation; a MOS gate only |
| IOUT | out | current sourced from VDD into the ring's ICTRL pin, which sits near 0.6 V at the top of the range |
| IBIAS | in | offset reference, 10 nA drawn out of the pin to VSS |
| VDD, VSS | supply | 1.0 V nominal, 0.9 V to 1.2 V |

| device | instances | W / L (um) | role |
|---|---|---|---|
| XMN1A, XMN1B | 2 | 4 / 2 | input, nfet_01v8_lvt |
| XMN2 | 1 | 0.42 / 6 | degeneration, gate on VDD, nfet_01v8_lvt |
| XMP1A to XMP1D | 4 | 4 / 4 | mirror diode, pfet_01v8_lvt |
| XMP2A to XMP2D | 4 | 4 / 4 | mirror output, pfet_01v8_lvt |
| XMPB, XMPO | 2 | 1 / 4 | offset mirror, pfet_01v8_lvt |

The mirror is sized for the top of the range at ss and 0.9 V. There its diode must leave about 0.2 V to the input device and the degeneration, so it is wide. Four units of 4/4 um reach 917 nA at 0.8 V, and at 0.7 V the curve already bends as the input device leaves saturation. Each mirror is made of repeated instances of one unit.

The offset at the bottom of the range stays near Ictrl,min at tt and ss, as case R2-2 of the design review table requires. At ff and 85 C the input device conducts from about 0.2 V, so the current at 0.2 V is 27 nA, while at 0 V it falls to 14 nA. Both are well below the 307 nA that the extracted ring needs for 1.048576 MHz at ff, 1.2 V and 85 C (vco bench, Loop values).

### Results

The bench drives the cell into the ring's own bias diode, with the ring held in reset, and sweeps VCTRL from 0 to 0.9 V in 10 mV steps. The slope is taken from 0.45 V to 0.55 V. The leakage into IOUT is a separate operating point with VCTRL at 0 V and the reference off. The figures below are from the extracted ring and the cell netlist of commit 45711b9, with

    signoff sim signoff/thyristor_ring.toml vtoi --corner tt --at vdd=0.9,1.0,1.2
    signoff sim signoff/thyristor_ring.toml vtoi --corner ss --at vdd=0.9,1.0,1.2
    signoff sim signoff/thyristor_ring.toml vtoi --corner ff --at vdd=0.9,1.0,1.2

Each run takes about 2 s. The corners are those of the sign-off configuration (tt at 27 C, ss at -40 C, ff at 85 C), and the rows at each corner's own supply are set in bold.

| corner | VDD (V) | IOUT at 0 V (nA) | at 0.2 V | at 0.3 V | at 0.4 V | at 0.5 V | at 0.6 V | at 0.7 V | at 0.8 V | slope at 0.5 V (uA/V) | leakage into IOUT (pA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9 | 10.2 | 11.3 | 29.0 | 160 | 453 | 786 | 1070 | 1264 | 3.28 | 20 |
| **tt** | **1.0** | **10.3** | **11.5** | **30.1** | **176** | **530** | **959** | **1360** | **1685** | **4.09** | **21** |
| tt | 1.2 | 10.5 | 11.8 | 32.1 | 203 | 662 | 1266 | 1881 | 2446 | 5.54 | 23 |
| **ss** | **0.9** | **9.82** | **9.83** | **10.4** | **31.4** | **208** | **538** | **831** | **917** | **2.76** | **4.1** |
| ss | 1.0 | 9.96 | 9.97 | 10.6 | 33.1 | 240 | 671 | 1128 | 1468 | 3.41 | 4.8 |
| ss | 1.2 | 10.2 | 10.2 | 10.9 | 36.2 | 294 | 900 | 1618 | 2302 | 4.53 | 6.2 |
| ff | 0.9 | 13.6 | 25.4 | 111 | 352 | 683 | 1010 | 1285 | 1484 | 3.37 | 3404 |
| ff | 1.0 | 13.7 | 26.1 | 118 | 394 | 792 | 1208 | 1584 | 1892 | 4.17 | 3440 |
| **ff** | **1.2** | **14.0** | **27.3** | **131** | **465** | **985** | **1562** | **2125** | **2638** | **5.61** | **3512** |

- The headroom at ss and 0.9 V (at least 20 % over the ring's need), the lock points and the slope at each lock point depend on the current that the extracted ring needs for 1.048576 MHz, which the vco bench finds, so they are given under Loop values.
- The slope at a lock point is not the slope at 0.5 V in the table. At ff, where the lock point lies near 0.36 V, it is a third below it, and at ss, near 0.65 V, it is 13 % above it. `cedryn pll` therefore takes the slope of the 10 mV step that holds each corner's lock point.
- At ff, 85 C and 1.2 V the cell leaks 3.5 nA into IOUT. This is the off current of the 16 um of output PMOS at a gate-source voltage near zero. It adds to the offset and is absorbed by the loop.
- The bench reads the current drawn from VCTRL over the whole sweep, and it is 0 at every corner, because the kit's models hold no gate tunnelling. VCTRL is a gate and nothing else, so the V-to-I takes no charge from the loop filter in simulation, and the leakage count of case R2-3 gets nothing from it.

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

## Loop values

`bin/cedryn pll` reads the last `signoff sim` runs of three benches at tt, ss and ff and writes design/pll.tcl. The figures below are for the stage as mended for the supply row (CL 4.5/4.5 um, latch PMOS 2/0.35 um, latch NMOS 0.42/0.35 um). They come from `signoff sim signoff/thyristor_ring.toml vco --corner tt,ss,ff`, `... pump --corner tt,ss,ff` and `... vtoi --corner tt,ss,ff` with the code of 538e488 (their printed lines are kept in tests/fixtures/pll_sim), and from `bin/cedryn pll` on the same code with the offset runs of Offset at ff in place.

- The vco bench runs the extracted ring at the current that gives 1.048576 MHz (the current bench's search, aimed at the PLL's target) and at 5 % of current either side. The VCO's gain at the target is 1.75, 1.18 and 2.37 MHz/uA at tt, ss and ff, at 462, 688 and 307 nA. Before the mend it was 2.19, 1.49 and 2.93 MHz/uA at 366, 544 and 245 nA. The tt fit of the delay model gives 1.76 MHz/uA between the same two ring points (tests/pll.test).
- The vtoi bench prints IOUT at every 10 mV of its sweep, and `cedryn pll` reads the points from 0.2 to 0.8 V. The V-to-I reaches the lock currents inside that range, at 0.483 V at tt (1.0 V, 27 C), 0.645 V at ss (0.9 V, -40 C) and 0.362 V at ff (1.2 V, 85 C). Its slope over the 10 mV step that holds each lock point is 4.03, 3.12 and 3.76 uA/V, so the loop's VCO gain is 7.07, 3.69 and 8.92 MHz/V. The gain spreads further over the corners than the slope does, because the ring's gain per current is highest at ff and least at ss.
- At ss and 0.9 V the top of the V-to-I's range, 917 nA at 0.8 V, lies 33 % above the 688 nA that the extracted ring needs for the target, against the 20 % required. At 0.7 V it gives 831 nA, 21 % above.
- Icp is the mean of the pump's up and down currents at 0.5 V: 149.7 nA at tt, 108.8 nA at ss, 151.1 nA at ff. The loop gain (Icp times the gains) at ss is 0.379 of tt's and at ff 1.273 of it.

The loop is designed at tt for a crossover of 3.28 kHz, a tenth of the reference, where the PFD's sampling delay takes 18 degrees. Over the margins of 45 to 70 degrees after the delay, the choice keeps those with at least 45 degrees at 1.3 times the gain and a lock within 40 reference periods at 0.7, 1.0 and 1.3 times, and takes the least worst lock time.

| figure | value |
|---|---|
| margin after the sampling delay | 51 degrees |
| R | 0.6445 MOhm |
| C1 | 406.6 pF |
| C2 | 14.47 pF |
| zero, pole | 607 Hz, 17.7 kHz |
| R as a part | one sky130_fd_pr__res_xhigh_po_0p35 of L = 87.40 um, 0.6444 MOhm |
| C1 as a part | 502 units of sky130_fd_pr__cap_mim_m3_1, 20 um square, 407.0 pF |
| C2 as a part | 18 units of the same, 14.59 pF |
| MIM area of C1 + C2 (drawn area of the 520 units) | 208,000 um2 |
| worst leakage onto the filter at ff, 85 C, 1.2 V | 141.1 pA (the pump; the V-to-I input reads 0) |
| static phase offset | 28.8 ns, 0.094 % of the reference period |
| filter start, 5 % below the target at tt | 0.4760 V (432.2 nA) |
| lock estimate at tt | 519 us (17 reference periods) |
| worst over 0.7 to 1.3 times the gain | 580 us |
| at the ss loop gain (0.379 times): margin, lock estimate | 54.0 degrees, 702 us |
| at the ff loop gain (1.273 times): margin, lock estimate | 45.9 degrees, 458 us |
| offset current of the V-to-I | 11.5 nA at tt, 9.8 nA at ss, 27.3 nA at ff |

The parts are read from the tt device table, where a 20 um MIM unit is 0.8108 pF and the poly resistor is 7375.9 Ohm per um of length less 213 Ohm. The lock bench places each capacitor as repeated instances of its unit, with no m=. Rounding to whole units leaves C2 0.9 % high and C1 0.1 % high, which moves the margin at tt from 51.0 to 50.9 degrees, at 1.3 times the gain from 45.4 to 45.3 degrees and at the ff loop gain from 45.94 to 45.86 degrees, and leaves the lock estimates at 0.7, 1.0 and 1.3 times and at the ss and ff loop gains unchanged (cedryn::pll::margin and cedryn::pll::lock_time on the parts' values of design/pll.tcl, with the code of 538e488). In ngspice the resistor's body has no temperature coefficient, because the kit writes it with a voltage in its expression and ngspice then drops the model's tc1 and tc2, so a bench sees the body's resistance of 25 C at every temperature.

The lock estimate is a behavioural loop in Tcl (tri-state PFD, pump, filter, a linear VCO at the tt gain, divide by 32, 2000 steps a reference period), not ngspice. It gives 946 and 519 us for the design review's two loops of DR19, as that review's own model did, and 519 us for this loop against the lock bench's 549 us (Lock bench, below). The ss loop gain lies outside the plus and minus 30 % over which the margin is chosen; it still locks within the estimate's 40 periods.

Until 85f8c89 `cedryn pll` read the V-to-I at 0.1 V steps and drew a line between them. The current rises about threefold from 0.4 to 0.5 V, so the line put the start at 0.447 V, where the V-to-I gives 323 nA instead of 342 nA, and the first lock run started 8.6 % below the target. It also read the slope at the lock point as 3.53 uA/V instead of 3.68. Both now come from the 10 mV points, which moved R, C1 and C2 by 4 %.

## Lock bench

The lock bench (benches/lock.tcl, deck benches/lock.sp, bench `lock` of signoff/thyristor_ring.toml) closes the loop around the extracted ring at tt and 1.0 V. A pulse source gives the 32.768 kHz reference, an XSPICE adc_bridge, d_fdiv and dac_bridge divide the ring's OUT by 32, and the PFD, the charge pump with its 150 nA reference, the V-to-I with its 10 nA offset reference and the filter are the transistor-level cells and kit parts above. The ring's supply ramps with RST high as in every ring bench. The loop's parts run from their own 1.0 V source from t = 0, so that .ic can set the PFD's two latches low and the filter's two nodes to the start voltage.

- A first run with no reference edge finds the divider's first rising edge after release (0.93 us). The second run puts the first reference edge on it, so the loop starts 5 % low with no phase error, as the estimate does.
- Lock follows the definition: every spacing between a reference edge and the feedback edge that the tri-state detector pairs with it stays under 1 % of the reference period (305.2 ns), from the first edge of that run to the end. The pairing is `cedryn::pll::spacings`, and the lock time runs from the first reference edge.
- The run pauses half a reference period after each reference edge. It ends when six reference edges in a row had exactly one FB edge within half a period, closer than the window less two time steps (the deck reads an edge at the first time point after it), or when FB has not risen for two periods, or at 40 periods. The Tcl then judges the interpolated edges and fails with no figure on a dead ring, a loop that has not locked, a run that ended under five periods after lock, or a first divided period more than 1 point away from 5 % below the target.
- trtol is 0.1, from the trtol bench (doc/budget.md, Time-step tolerance), and the step cap is a fiftieth of the ring's expected delay at the start current (2.75 ns).

Run: `signoff sim signoff/thyristor_ring.toml lock --corner tt` with the code of 538e488 and the loop values of design/pll.tcl at 6e2115c, on the extracted ring of the mended stage (tests/fixtures/lock_tt.txt).

| figure | value |
|---|---|
| first divided period | 0.99732 MHz, 4.89 % below the target |
| lock time, lock.lock_time_us | 549.3 us (18 reference periods) |
| lock estimate of `cedryn pll` | 518.8 us, 5.6 % short |
| largest spacing | 2111 ns, in the third period |
| largest spacing after lock | 296 ns |
| run | 23.5 reference periods, 24 FB edges, ended 5.5 periods after lock |
| CPU time | 3366 s, 4.48 s a ring period |

The spacings of the bench and of the estimate, in ns, at the reference edges after the first:

| edge | 1 | 2 | 3 | 5 | 8 | 11 | 14 | 17 | 18 | 19 |
|---|---|---|---|---|---|---|---|---|---|---|
| bench | 1568 | 2063 | 2111 | 1788 | 1208 | 792 | 521 | 341 | 296 | 256 |
| estimate | 1501 | 1971 | 2016 | 1704 | 1135 | 719 | 447 | 274 | 239 | 204 |

The bench peaks 5 % higher and shrinks by about 13 % a period against about 14 % for the estimate, so it crosses the window one period later. tests/lock.test holds the estimate within 10 % of the bench's figure, which the same loop with twice or half the pump current misses (366 and 641 us).

The same bench on the stage before the mend (main at 499f3e0) also locked in 549.3 us, with every spacing of the table within 40 ns of the one above. `cedryn pll` scales C1 and C2 with the VCO gain and keeps the crossover, the margin and the start in frequency, so the loop's behaviour in reference periods and the estimate stay the same. That run took 1342 CPU s, 1.79 s a ring period, for the same 752 ring periods. This run took 2.5 times as long, 2.3 times as much a time point, while other runs filled every core of the 8-core machine. The rise has not been separated from that load (doc/budget.md, Lock bench).

## Offset at ff

Case R2-2 of the design review asks that a fast part can still slow down to the target, so the ring at the V-to-I's offset current must run below 1.048576 MHz at ff and 85 C, at 0.9 V and 1.2 V, with the 3-sigma spread. The offset bench (benches/offset.sp, driven by `tclsh benches/ring.tcl offset`, bench `offset` in signoff/thyristor_ring.toml, no row) feeds the extracted ring from the V-to-I netlist itself, with VCTRL held at 0.2 V and the 10 nA offset reference drawn out of IBIAS by an ideal source. The V-to-I has its own supply source at the ring's VDD, so the VDD figure is the ring's alone. VCTRL can fall below 0.2 V, but the V-to-I's current falls with it (14 nA at 0 V at ff), so 0.2 V is the harder case.

The bench first takes an operating point with the ring held in reset. The V-to-I's current there sets the run's length and time-step cap through the ring's expected delay, as in the other ring benches, and the period, validity and ICTRL come from the shared ring measurement. A dead or invalid ring is an error and prints no frequency. With `--samples` each run is one mismatch draw of the offset mirror, the V-to-I, the ring's bias mirror and its stages together.

`cedryn pll` reads every sample run at ff (folders ff_vdd_0.9_sample_N and ff_vdd_1.2_sample_N), and at each supply takes the mean, the sigma (n - 1, as signoff prints it) and mean + 3 sigma of the frequency. It fails when a supply is missing, when fewer than 30 samples are found, when a run's line can't be read or its ring is not valid, and when mean + 3 sigma reaches the target. The figures go into design/pll.tcl under r2_2.

The runs below are on the extracted ring of the mended stage with the code of 538e488, with the vco, pump and vtoi runs of Loop values in place for `bin/cedryn pll`. Their printed lines are kept in tests/fixtures/pll_offset.

    signoff sim signoff/thyristor_ring.toml offset --corner ff --at vdd=0.9,1.2 --samples 30
    signoff sim signoff/thyristor_ring.toml offset --corner ff --at vdd=0.9,1.2 --out build/signoff/offset_nominal
    bin/cedryn pll

| VDD (V) | nominal frequency (MHz) | nominal offset current (nA) | samples | mean (MHz) | sigma (kHz) | mean + 3 sigma (MHz) | offset current, mean and sigma (nA) |
|---|---|---|---|---|---|---|---|
| 0.9 | 0.1778 | 25.44 | 30 | 0.1785 | 7.93 | 0.2023 | 25.63, 1.16 |
| 1.2 | 0.1833 | 27.26 | 30 | 0.1841 | 8.16 | 0.2085 | 27.48, 1.22 |

- Mean + 3 sigma lies 81 % below the target at 0.9 V and 80 % below it at 1.2 V. The samples ran from 0.165 to 0.202 MHz. At ff, 1.2 V and 85 C the ring needs 307 nA for the target (vco bench), eleven times the offset current. Before the mend mean + 3 sigma was 0.2388 and 0.2445 MHz.
- The offset current is the whole of IOUT at 0.2 V, with the V-to-I's hot leakage into IOUT in it.
- The reference is an ideal 10 nA source, so the spread of the PLL's own reference is not in these figures.
- A sample run took 55 to 112 CPU s, 4937 CPU s of ngspice for the 60 runs and 42.8 minutes of wall time on two cores, while other runs kept the rest of the 8-core machine busy. The runs before the mend took 35 to 67 CPU s each. The expected-delay bound of the ring benches is set by ss, so at ff a run lasts about three times the seven periods it measures.

## Open points between the parts

- Rule R2-3 asks for Icp at least 1000 times the worst leakage of the pump, its switches and the V-to-I at ff, 85 C and 1.2 V. The pump's own worst leakage into OUT is 141.1 pA there, and the pump bench gives Icp over it as 1025 (Charge pump, above), 2.5 % over the rule. The V-to-I's input is a MOS gate, and the bench reads no current into VCTRL, because the kit's models hold no gate tunnelling. Its 3.5 nA of leakage into IOUT flows into the ring's control pin, not out of the filter, so it adds to the offset current rather than to the static phase offset. `cedryn pll` is to count the filter-side leakage only; this reading of the rule is the project's and is written down here so that it can be argued.
- The pump reaches 108 to 109 nA at ss, 0.9 V and -40 C against 150 nA at tt and ff, and its up and down currents match within 5 % only over 0.31 to 0.65 V at ss. The ss lock point, 0.645 V (Loop values), lies 5 mV under the top of that range.
- The V-to-I's slope at each corner's lock point and the ring's gain per current together set the loop gain at ss and ff (Loop values). The ss gain lies outside the plus and minus 30 % of tt's over which `cedryn pll` chooses its margin. The margins at the ss and ff gains come from `cedryn pll`'s own model of the loop, not from a lock bench run.
- The parts have run together only in the lock bench at tt. No corner other than tt and no mismatch sample of the loop has been run.
