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
