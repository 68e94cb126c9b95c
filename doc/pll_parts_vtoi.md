# PLL parts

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

The offset at the bottom of the range stays near Ictrl,min at tt and ss, as case R2-2 of the design review table requires. At ff and 85 C the input device conducts from about 0.2 V, so the current at 0.2 V is 27 nA, while at 0 V it falls to 14 nA. Both are well below the 83 nA that runs the ring at 1 MHz at ff, 1.2 V and 85 C in the same case.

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

- At ss and 0.9 V the top of the range gives 917 nA, 53 % above the 600 nA that the ring needs there for 1.048576 MHz, against the 20 % required. At 0.7 V it gives 831 nA, 39 % above.
- The lock points lie inside the range: about 0.45 V at tt (340 nA), 0.62 V at ss and 0.9 V (600 nA), and 0.26 V at ff, 1.2 V and 85 C (88.5 nA).
- The slope near the lock point is far from the slope at 0.5 V. It is about 3.5 uA/V at tt, 2.9 uA/V at ss and 0.9 V, and 1.0 uA/V at ff and 85 C. The ring needs the least current for 1 MHz at ff, so its gain in Hz per nA is highest there and the VCO gain varies less than the slope does, but `cedryn pll` must take the slope at each corner's lock point.
- At ff, 85 C and 1.2 V the cell leaks 3.5 nA into IOUT. This is the off current of the 16 um of output PMOS at a gate-source voltage near zero. It adds to the offset and is absorbed by the loop.
- The bench reads the current drawn from VCTRL over the whole sweep, and it is 0 at every corner, because the kit's models hold no gate tunnelling. VCTRL is a gate and nothing else, so the V-to-I takes no charge from the loop filter in simulation, and the leakage count of case R2-3 gets nothing from it.
