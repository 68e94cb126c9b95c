# thyristor_stage

The stage is a complementary CMOS thyristor delay stage for the Cedryn ring oscillator on SKY130. It runs from 1.0 V (0.9 V to 1.2 V) and uses only nfet_01v8_lvt and pfet_01v8_lvt devices with L of at least 0.35 um, plus one MIM capacitor in each half.

The stage holds two n-type thyristor halves. Half A fires when IN rises and half B when INB rises. In each half a current sink, enabled by the half's own input, drains QB, the gate node of the main PMOS M2. When QB has fallen by about one PMOS threshold, M2 lifts Q, the main NMOS M1 pulls QB down, and the half latches with Q high. A half is reset when its input falls. A NOR latch, set by Q of half A and reset by Q of half B, drives OUT and OUTB, so the next stage sees sharp complementary edges. RST is a third input on the OUT-side NOR and holds OUT low.

The delay is set by the control current, which reaches both sinks through BN from a 1:1 bias diode in the ring. Both halves are n-type, so the rise and fall delays depend on the same PMOS threshold and match.

## Ports

| port | direction | description |
|---|---|---|
| IN, INB | input | complementary trigger pair from the previous stage |
| OUT, OUTB | output | complementary latch outputs |
| BN | input | gate of both current sinks, from the bias diode (nfet_01v8_lvt 2/4 um) |
| RST | input | preset, active high, holds OUT low |
| VDD, VSS | supply | 1.0 V nominal, 0.9 V to 1.2 V |

## Devices

Sizes are W/L in um as drawn in cells/thyristor_stage.spice. Each half holds one copy of the first eight rows, and the instance names carry the half's letter (XM1A, XMRPB).

| device | role | type | W/L | connection |
|---|---|---|---|---|
| M1 | main | nfet_01v8_lvt | 0.5/0.5 | QB to VSS, gate Q |
| M2 | main | pfet_01v8_lvt | 2/4 | Q to VDD, gate QB |
| MRP | reset | pfet_01v8_lvt | 0.63/2 | QB to VDD, gate IN |
| MRN | reset | nfet_01v8_lvt | 0.42/0.35 | Q to VSS, gate from the local inverter |
| MEN | sink, enable | nfet_01v8_lvt | 0.42/0.35 | QB to the sink node, gate IN |
| MCS | sink, mirror output | nfet_01v8_lvt | 2/4 | sink node to VSS, gate BN |
| INVN, INVP | inverter | nfet_01v8_lvt, pfet_01v8_lvt | 0.42/0.35, 0.42/1 | drives the gate of MRN from IN |
| CL | load | cap_mim_m3_1 | 4.5 x 4.5 | QB to VSS |
| NOR3P1 to NOR3P3 | latch | pfet_01v8_lvt | 2/0.35 | series pull-up of OUT (RST, q_b, OUTB) |
| NOR3N1 to NOR3N3 | latch | nfet_01v8_lvt | 0.42/0.35 | pull-down of OUT |
| NOR2P1, NOR2P2 | latch | pfet_01v8_lvt | 2/0.35 | series pull-up of OUTB (q_a, OUT) |
| NOR2N1, NOR2N2 | latch | nfet_01v8_lvt | 0.42/0.35 | pull-down of OUTB |

From the MIM entries of the device tables (`cedryn fit --devices`, the kit's model at each corner), CL is 43.3 fF at nominal, 50.2 fF with cap high (the ss corner) and 36.9 fF with cap low (the ff corner).

These are the sizes of the mended stage: the area choice of `cedryn size` (doc/sizing.md, Proof by sign-off) with CL widened from 3.7 to 4.5 um, the latch PMOS from 1.5/0.35 to 2/0.35 um and the latch NMOS from 0.42/0.5 to 0.42/0.35 um, so that the supply row holds at Ictrl,max (Supply sensitivity, below). The mend was made on extracted copies of the ring, not by `cedryn size`. The stage found by hand before the area choice had MRP at 0.42/2 um, MRN at 0.5/0.35 um, CL at 3.7 um and the latch at 1.5/0.35 and 0.42/0.35 um. Each section below names the stage and the run its figures come from.

### Sign-off of the mended stage

The rows below are from the benches of `signoff run signoff/thyristor_ring.toml` at 40d1c77, whose lock bench still had the loop values of the stage before the mend, so that run gives no lock time. The supply figures are from `signoff sim signoff/thyristor_ring.toml supply --corner CORNER` at eb919ba, the current from `signoff sim signoff/thyristor_ring.toml current --corner CORNER` and the tempco from `signoff sim signoff/thyristor_ring.toml tempco --corner tt`, both at 40d1c77, and the lock time from `signoff sim signoff/thyristor_ring.toml lock --corner tt` with the code of 538e488 and the loop values of 6e2115c (doc/pll_parts.md, Lock bench). DRC, LVS and extraction passed on 4 of 4 cells.

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| tuning_ratio | 49.93 | 67.04 | 29.78 | at least 20 |
| supply_sensitivity, worst of the three currents | 1.39 % | 7.86 % | 3.24 % | at most 10 % |
| ring_current | 2.104 uA | 1.857 uA | 3.840 uA | at most 5 uA |
| model_error | 2.38 % | | | at most 30 % |
| delay_tempco (stretch) | 2016 ppm/C | | | at most 1000 ppm/C, missed |
| lock_time (stretch) | 549.3 us | | | at most 1000 us |

reset_yield is 1.0 at ss (50 of 50 mismatch samples) and skew_reset 1 at sf and fs. The stage takes 449.49 um2 (35.83 x 12.545 um). The net leakage at ff, 85 C and 1.2 V is 0.716 nA onto QB (8.95 % of Ictrl,min) and 0.528 nA into Q (6.61 %), as before the mend, since the devices on QB and Q other than CL are unchanged.

## Sizing

### Leakage onto QB and Q (DR1)

Ictrl,min is set at ff, 85 C and 1.2 V, where the net leakage onto QB against the sink, and the leakage into Q, must each stay below 10 % of Ictrl,min. For Ictrl,min = 8 nA that is 0.8 nA. The off currents below are from quick single-device runs in ngspice (ff models, 85 C, VGS = 0, |VDS| = 1.2 V, bulk tied to source).

| device | W/L (um) | off current | per um of width |
|---|---|---|---|
| pfet_01v8_lvt | 1/0.35 | 274 nA | 274 nA |
| pfet_01v8_lvt | 1/0.5 | 48.3 nA | 48.3 nA |
| pfet_01v8_lvt | 1/1 | 4.95 nA | 4.95 nA |
| pfet_01v8_lvt | 1/2 | 0.93 nA | 0.93 nA |
| pfet_01v8_lvt | 1/4 | 0.39 nA | 0.39 nA |
| pfet_01v8_lvt (MRP) | 0.42/2 | 0.59 nA | 1.39 nA |
| nfet_01v8_lvt | 1/1 | 0.020 nA | 0.020 nA |
| nfet_01v8_lvt (MRN) | 0.5/0.35 | 0.021 nA | 0.041 nA |

MRP is the only PMOS on QB. At 0.42 um wide it would leak more than 115 nA at L = 0.35 um and more than 2 nA at L = 1 um, a quarter of Ictrl,min. At 0.42/2 um it leaks 0.59 nA, M1 (0.5/0.5 um, the same W/L as the 1/1 um row) takes about 0.02 nA of that away, and the net 0.57 nA is 7.1 % of 8 nA. This holds with the full 1.2 V across MRP. While QB is still near VDD, MRP sees about 0.4 V and leaks 0.50 nA. Note that the narrow device leaks more per um than the 1 um reference (1.39 against 0.93 nA at L = 2 um), so leakage must be taken at the drawn width.

M2 leaks into Q while MRN is off during the firing phase, and that charge helps turn M1 on early. At 1/2 um the net was 0.91 nA (0.93 nA less 0.02 nA through MRN), which is 11.3 % of 8 nA and above the 10 % bound, so M2 keeps L = 4 um. At 1/4 um it leaked 0.39 nA (4.9 %). The supply row later widened it to 2/4 um (Supply sensitivity below), and the leakage bench then gives 0.53 nA into Q at ff, 6.6 % of 8 nA. The long channel also keeps MRN far ahead of M2 in the reset fight (Reset margin below).

### QB load (DR2)

The input edge couples charge onto QB through the gates of MRP and MEN, and that charge grows with VDD. DR2 puts the growth at about 0.4 fC per edge over the supply range. The sink removes about C_QB times the threshold swing per edge, which with CL at 43.3 fF and a swing of 0.37 V is 16.0 fC, so the extra charge moves the current-source phase by 2.5 % at most. This is well inside the 10 % supply row, and the load also makes the delay depend less on wiring. A smaller load raises this share, and a larger one takes more control current for the same delay. The input charge is not the whole supply dependence, though, as the next section shows.

### Supply sensitivity (DR2)

The supply row holds the stage delay within 10 % from 0.9 V to 1.2 V at a fixed control current, and the ring's supply bench takes the worst of Ictrl,min, the 1 MHz current and Ictrl,max (Supply sensitivity under the ring benches). We design for 7 %. Two parts of the delay move with VDD in opposite senses. The charge of the input edge makes the delay grow with VDD, while the time after Q crosses mid-rail shrinks with VDD. That second part holds Q's rise through M2 to the NOR2 threshold and the series PMOS of the NOR latch, all of them near threshold at ss, 0.9 V and -40 C. It takes a few ns whatever the control current, so it weighs most at Ictrl,max, where the whole delay is shortest.

benches/parts.sp splits the delay of one extracted stage, driven by a second and loaded by a third as in the stage bench, into three parts. It first searches the control current at which the stage delay at 1.0 V is 125 ns (a 1 MHz ring), with the mirror on its own 1.0 V source, and then runs 0.9, 1.0, 1.1 and 1.2 V at that current. On the rising edge the parts run from OUT of the driving stage crossing mid-rail to q_a, from q_a to OUTB (the NOR2 falls), and from OUTB to OUT (the NOR3 rises through its three PMOS). On the falling edge they run from q_b to OUT (the NOR3 falls) and from OUT to OUTB (the NOR2 rises through its two PMOS). The figures below are in ns, from `signoff sim signoff/thyristor_ring.toml parts stage_delay --corner tt,ss,ff,sf,fs` on the extracted stage at 40d1c77.

| corner | current | VDD | stage delay | IN to Q | Q to OUTB | OUTB to OUT | Q to OUT, falling | OUT to OUTB, falling |
|---|---|---|---|---|---|---|---|---|
| tt | 431.4 nA | 0.9 V | 125.3 | 115.4 | 9.1 | 1.9 | 8.5 | 1.6 |
| tt | 431.4 nA | 1.2 V | 125.4 | 119.5 | 5.7 | 1.0 | 5.5 | 0.8 |
| ss | 625.7 nA | 0.9 V | 128.7 | 117.4 | 9.2 | 3.2 | 8.5 | 2.6 |
| ss | 625.7 nA | 1.2 V | 123.5 | 117.7 | 5.0 | 1.4 | 4.7 | 1.2 |
| ff | 275.9 nA | 0.9 V | 124.4 | 113.3 | 11.7 | 0.8 | 11.0 | 0.5 |
| ff | 275.9 nA | 1.2 V | 126.2 | 121.2 | 5.6 | 0.7 | 5.3 | 0.5 |
| sf | 582.7 nA | 0.9 V | 130.3 | 120.7 | 7.2 | 3.5 | 6.6 | 2.7 |
| sf | 582.7 nA | 1.2 V | 123.5 | 119.6 | 3.0 | 1.5 | 2.8 | 1.2 |
| fs | 437.9 nA | 0.9 V | 126.8 | 114.1 | 12.2 | 1.6 | 11.4 | 1.3 |
| fs | 437.9 nA | 1.2 V | 124.3 | 116.6 | 7.9 | 0.8 | 7.5 | 0.7 |

At ss the parts after Q shrink by 6.0 ns on the rising edge and 5.2 ns on the falling edge from 0.9 to 1.2 V, while IN to Q stays within 0.3 ns. At the 1 MHz current that is under 5 % of the delay. At Ictrl,max the stage delay at ss is about two thirds of that at the 1 MHz current while the tail keeps its length, so the ring bench gives the worst change of the three currents there (Supply sensitivity under the ring benches).

The sizes that hold the row:

- M2 is 2/4 um. It lifts Q from mid-rail to the latch threshold with twice the current of a 1/4 um device. A shorter channel gives the same drive with less gate on QB, but at 1/2 um it leaks 0.91 nA into Q at ff, above the 10 % bound, while 2/4 um leaks 0.53 nA.
- M1 is 0.5/0.5 um, the W/L of a 1/1 um device with a quarter of the gate area on Q.
- The NOR PMOS are 2/0.35 um and the NOR NMOS 0.42/0.35 um. The wide PMOS pull the three-PMOS stack of the NOR3 and the two of the NOR2 up faster at 0.9 V, which is where the tail moves most.
- CL is 4.5 x 4.5 um. The load lengthens the current-set part of the delay while the tail after Q keeps its few ns, so the tail's share of the delay at Ictrl,max falls. A larger load would also raise the control current that the PLL's target needs at ss and 0.9 V, which the V-to-I must reach with 20 % to spare (doc/pll_parts.md).

The price is current at ff, where the PMOS at L = 0.35 um leak more at 85 C and the larger load takes a higher control current for 1 MHz. The ring's current at 1 MHz at ff is given under Current at 1 MHz. The row allows 5 uA.

### Reset margin

The reset is a ratioed fight at 0.9 V and -40 C. When a half's input falls, MRN must pull Q below the threshold of M1 against the latched M2, and MRP then recharges QB and its load. MRP alone cannot lift QB while M1 is on, so the reset runs in that order. The kit's sf corner holds the faster nfet and the slower pfet (nfet_01v8_lvt vth0 27 mV lower and u0 5 % higher, pfet_01v8_lvt |vth0| 149 mV higher and u0 10 % lower), and fs the reverse. MRN therefore fights M2 hardest at fs, and MRP recharges QB slowest at sf.

The reset bench (benches/reset.tcl on benches/reset.sp) runs one extracted stage with its sinks at Ictrl,max through the bench mirror and the 2/4 um bias diode. IN rises, half A fires and latches, and IN then falls. A trial passes when Q has fallen to 10 % of VDD and QB has risen to 90 % within half a ring period at Ictrl,max, taken as four stage delays of 80 ns (the ring's ss delay at 1 uA is 76.6 ns). The bench finds MRN, MRP, M1 and M2 of half A in the netlist by their terminals and lengthens one reset device at a time, keeping its W, by eight bisection steps on log L up to 40 um. A device longer than 20 um is written as a series stack of equal parts, because the kit's models end at 20 um. The boundary is the least W/L that passes, and the margin is the stage's own W/L over it. The figures are of the mended stage, from `signoff sim signoff/thyristor_ring.toml reset --corner ss,sf,fs` and `--corner tt,ff` at 40d1c77. The budget of 320 ns is now shorter than half the mended ring's period at ss and 1 uA (4 x 90.6 ns), so the rule is stricter than the ring needs.

| corner | MRN boundary L | MRN W/L over M2 W/L at the boundary | MRN margin | MRP boundary L | MRP margin |
|---|---|---|---|---|---|
| ss, 0.9 V, -40 C | 10.55 um | 0.080 | 30.1 | 5.04 um | 2.52 |
| sf, 0.9 V, -40 C | 20.54 um | 0.041 | 58.7 | 4.08 um | 2.04 |
| fs, 0.9 V, -40 C | 5.83 um | 0.144 | 16.7 | 13.95 um | 6.98 |
| tt, 1.0 V, 27 C | 5.32 um | 0.158 | 15.2 | 14.79 um | 7.40 |
| ff, 1.2 V, 85 C | 4.18 um | 0.201 | 11.9 | 21.77 um | 10.88 |

`cedryn resetmap` maps the MRN boundary over every main size of the sizing grid (M2 from 1/2 to 4/4 um, M1 at 0.5/0.5 and 1/1 um) on the schematic stage, with the bench's rule, and checks it with whole-ring runs just inside and outside (doc/reset_map.md). Its schematic figures for the stage found by hand lie close to the table above. MRN has a wide margin at every corner, and the least is at fs, as expected. MRN was 0.5/0.35 um in the stage found by hand and is 0.42/0.35 um in the applied one (MRN margins 30.5, 61.3 and 16.8 at ss, sf and fs from the map made again for it), so its boundary sits far below the published 0.6 ratio of MRN to M2 in W/L (Properties and Design of CMOS Thyristor Delay Elements, Section IV.D), which the bench prints beside it for comparison only.

The bench's MRP column is the recharge of QB to 90 % of VDD, which does not bound the ring's period (DR11): an MRP that passes it can still shorten the period by 15 to 37 %. The map therefore takes MRP's boundary from the period instead. MRP passes when the ring's period at Ictrl,max stays within 2 % of the period of the same ring whose QB nodes are also tied to VDD by an ideal switch while the input is low (DR16). Under that rule the stage found by hand, with MRP at 0.42/2 um, had a margin of 1.53 at ss, 1.22 at sf and 3.55 at fs, least at sf, where the slow PMOS recharges QB slowest (doc/sizing.md for a second run on the extracted ring). That is under the sizing target of 1.5 at sf and over 1 everywhere. The applied MRP of 0.63/2 um has 2.29, 1.82 and 5.33 against the map made again for it (doc/reset_map.md), over the target at every corner.

### Sink headroom at ss, 0.9 V, -40 C

Ictrl,max is set where the bias diode and the stacked sink run out of room. We ran the bench's current mirror (pfet_01v8_lvt 16/8 um), the bias diode and one MEN and MCS stack alone, with QB swept (quick run, ss, 0.9 V, -40 C).

| Ictrl | V(BN) | mirror output | sink current at QB = 0.9 V | change at QB = 0.45 V | change at QB = 0.30 V |
|---|---|---|---|---|---|
| 1 uA | 0.612 V | 984 nA | 937 nA | -0.2 % | -0.35 % |
| 8 nA | 0.417 V | 7.96 nA | 7.84 nA | -0.3 % | -2.1 % |

At 1 uA the diode leaves 0.29 V for the mirror output. The sink runs 4.8 % below the diode current because MCS sits at 0.21 V against the diode's 0.61 V, and this copy error is the same in every stage. QB falls by about one PMOS threshold before the feedback takes over, to roughly 0.45 V, where the stack still carries its full current.

## Layout

The stage is drawn in Magic by layout/thyristor_stage.tcl from the kit's device generators, with every W and L read from cells/thyristor_stage.spice, and `make views` writes build/gds/thyristor_stage.gds. Each half takes one column, with its n devices in the lower row and its p devices in the upper row, and the latch takes a third column on the right. The two MIM loads sit over the sink devices (MCS and MEN) of their half, and each QB reaches its MIM top plate by a met4 riser from its routing track. BN is high-impedance at low control current, so it runs on the lowest track of the routing channel, over the VSS guard rings, with a VSS track above it that is tied to the rail between the columns. No switching net then runs beside BN, and each of its couplings to a switching net stays below 0.2 fF in the extracted netlist. The cell is 35.30 x 12.51 um over the rails (the met1 extent in the GDS).

`signoff run signoff/thyristor_ring.toml` on this layout gave the following.

| check or figure | result |
|---|---|
| drc | pass |
| lvs | pass |
| pex | pass |
| thyristor_stage.area_um2 | 449.49 (limit 600) |
| thyristor_stage.wiring_fF | 86.02 |

The area figure is the bounding box of the GDS, 35.83 x 12.545 um, which is larger than the rails because the n-well and the bottom-plate straps reach past them. The table is of the stage found by hand. The mended stage, with the same latch column width and 10 tracks in its channel, has the same box, 35.83 x 12.545 um and 449.49 um2, and the same met1 extent of 35.30 x 12.51 um (`signoff run signoff/thyristor_ring.toml --only drc,lvs,pex` at 538e488, DRC, LVS and extraction passed on 4 of 4 cells, and the GDS read with KLayout). The applied stage before the mend had its latch NMOS at L = 0.5 um, which widened the latch column, and 9 tracks, for 36.525 x 12.045 um and 439.94 um2.

## Stage delay

The bench is benches/stage_delay.sp. X1 is driven by ideal complementary edges, X2 is measured and X3 loads it. ICTRL comes from an ideal reference through a pfet_01v8_lvt 16/8 um mirror into the bias diode (nfet_01v8_lvt 2/4 um), which is 1:1 with every MCS. The supply ramps with RST high, and RST is released after the ramp. The delay is taken from X1.OUT to X2.OUT at 50 % of VDD on the second input cycle, and every time in the bench is a count of an expected delay that scales with 1/Ictrl. The bench sets trtol=0.01, because with the default a single time step carried a half from rest into its latched state and X2 seemed to fire with X1.

The delays below are the mean of rise and fall in ns, from `signoff sim signoff/thyristor_ring.toml stage_delay --corner tt,ss,ff,sf,fs --schematic` at 40d1c77.

| corner | 8 nA | 27 nA | 89 nA | 300 nA | 1 uA | 8 nA over 1 uA |
|---|---|---|---|---|---|---|
| tt, 1.0 V, 27 C | 2608.1 | 944.78 | 349.5 | 128.86 | 50.071 | 52.1 |
| ss, 0.9 V, -40 C | 4911.2 | 1639.4 | 556.15 | 186.52 | 66.69 | 73.6 |
| ff, 1.2 V, 85 C | 1149.6 | 499.03 | 214.33 | 91.583 | 40.496 | 28.4 |
| sf, 0.9 V, -40 C | 4643.9 | 1543 | 522.46 | 174.81 | 62.47 | 74.3 |
| fs, 0.9 V, -40 C | 2834.8 | 1000.4 | 359.81 | 130.23 | 51.361 | 55.2 |

Rise and fall agree within 0.2 % up to 300 nA and within 0.5 % at 1 uA. The ratio in the last column is the stage bench's, not the ring's tuning row, and ff is the tightest corner. The bench also prints the current that its mirror delivers, which runs from 1.6 % low (ss, 1 uA) to 6.9 % high (ff, 8 nA). At ff and 8 nA the diode-connected pfet sits at only 0.11 V, about three thermal voltages, while the output pfet sees about 0.9 V.

A hand calculation of eq. (1) of Properties and Design of CMOS Thyristor Delay Elements (Section II) checks the low end of the table. QB carries CL (43.3 fF), the gate of M2 (2 x 4 um, about 17.3 fF when off, taking the 2.16 fF per um2 of an off pfet_01v8_lvt gate from Cedryn architecture, Delay model) and about 1.5 fF of drains and overlaps, so about 62 fF. With |Vth,p| of 0.37 V near 10 nA (the same section), t_lin = 62.1 fF x 0.37 V / 8 nA = 2.87 us, against 2.61 us simulated at tt on the schematic. With M2 at 1/4 um and CL at 3.7 um the same estimate gave 1.85 us against 1.81 us, so the off-gate figure overstates M2's share of QB. At 1 uA the term is 23.0 ns of the 50.1 ns, and the rest is the feedback phase and the latch. Both capacitance terms are estimates, and `cedryn fit` replaces them with fitted values.

### Extracted stage

The same bench on the extracted stage, from `signoff sim signoff/thyristor_ring.toml parts stage_delay --corner tt,ss,ff,sf,fs` after `make views` at 40d1c77, gives these delays (mean of rise and fall, ns).

| corner | 8 nA | 27 nA | 89 nA | 300 nA | 1 uA | 8 nA over 1 uA |
|---|---|---|---|---|---|---|
| tt, 1.0 V, 27 C | 3302.4 | 1197.1 | 445.29 | 166.47 | 65.85 | 50.2 |
| ss, 0.9 V, -40 C | 6102.7 | 2042.4 | 699.03 | 239.1 | 90.253 | 67.6 |
| ff, 1.2 V, 85 C | 1536.5 | 653.11 | 278.44 | 118.65 | 52.358 | 29.3 |
| sf, 0.9 V, -40 C | 5839.7 | 1945.4 | 663.74 | 226.86 | 87.391 | 66.8 |
| fs, 0.9 V, -40 C | 3609.1 | 1276.1 | 463.85 | 171.14 | 68.744 | 52.5 |

The extracted stage is 1.27 times slower than the schematic at tt and 8 nA. The ratio is 1.24 to 1.34 at 8 nA over the five corners and grows with the current, up to 1.40 at sf and 1 uA. Rise and fall agree within 3.1 % at every corner and current, the largest gap being at ff and 8 nA.

Most of the difference is wiring on the two internal nodes of each half. On the stage found by hand, the extracted netlist put 8.4 fF on qb_a (4.0 fF to VSS, 1.9 fF to VDD, and the rest to IN, RST and the Q nodes) against the 29.6 fF of CL, and 8.5 fF on q_a (2.7 fF to VSS and 1.0 fF to rn_a). Half B has 8.7 fF on qb_b and 6.9 fF on q_b. q_a runs on a longer track than q_b and carries 1.6 fF more, which is the likely cause of the rise running about 2 % longer than the fall. The schematic gives no drain and source areas, so junction capacitance appears only in the extracted netlist, where every transistor carries ad, as, pd and ps. With the first sizes we split the two in quick ngspice runs of the stage bench at tt on copies of the extracted netlist. Without any wiring capacitance the delay at 8 nA was within 1 % of the schematic, and without ad, as, pd and ps it moved by less than 1 %, so the wiring on QB and Q gives nearly the whole difference.

The first routing of the resized stage ran BN beside q_a over most of its length, with 2.0 fF between them and 0.35 fF to q_b. Each swing of q_a then kicked BN, which at 8 nA recovers over microseconds because the bias diode's conductance is tiny, so the sinks of the next firing ran fast or slow. The stage bench at tt gave a fall 10.5 % longer than the rise at 8 nA, and deleting that one capacitor from a copy of the extracted netlist turned it into a rise 3.9 % longer. BN now runs shielded (Layout above), with at most 0.19 fF to any switching net.

# thyristor_ring

The ring holds four stages in a loop with one crossing, so stage 1 takes OUTB and OUT of stage 4 as its IN and INB. A diode-connected nfet_01v8_lvt (2/4 um) takes the control current and sets BN of all eight sinks at 1:1, and one inverter on each of OUT and OUTB of stage 4 buffers the outputs. RST holds OUT of every stage low, so releasing it launches exactly one front from stage 1. A front passes every stage once on each edge, and the period is eight stage delays.

## Ports

| port | direction | description |
|---|---|---|
| ICTRL | input | control current, sunk into the bias diode, 8 nA to 1 uA |
| RST | input | preset, active high, holds every OUT low |
| OUT, OUTB | output | buffered ring outputs (inverters of pfet 1/0.5 um and nfet 0.42/0.5 um) |
| VDD, VSS | supply | 1.0 V nominal, 0.9 V to 1.2 V |

## Control range

The ring is tuned from Ictrl,min = 8 nA to Ictrl,max = 1 uA at every corner, a span of 125:1. Leakage sets the bottom of the range at ff, 85 C and 1.2 V, and the headroom of the bias diode, the sink and the bench mirror sets the top at 0.9 V and -40 C. Both were measured at DC on the extracted stage by the leakage and headroom benches. The two halves carry the same devices and gave the same figures within 0.1 %, so the tables give half A.

### Leakage

The leakage bench puts a half in its firing phase, with its input at VDD, the other input at 0, BN at 0 and RST low.

- QB is held by a source and swept from VDD down by 0.45 V, with Q held at 0, and the source reads the net current onto QB.
- A second stage also holds its sink node at QB. MEN then carries nothing, and the off current of MCS is read apart. That current is part of the sink's own current once BN is set, so the net onto QB without it is the figure held to the bound.
- Q is held and swept from 0 to VDD/2 with QB held at VDD, and the source reads the net current into Q.
- The bench sets gmin to 1 fS, because the default of 1 pS puts more current on the junctions than the whole leakage at -40 C.

The worst net currents over each sweep are given below in pA, from `signoff sim signoff/thyristor_ring.toml leakage --corner tt,ss,ff,sf,fs`. A negative figure means that the leakage to ground wins and nothing leaks against the sink.

| corner | onto QB | share of 8 nA | onto QB, sink as drawn | MCS off | into Q | share of 8 nA |
|---|---|---|---|---|---|---|
| tt, 1.0 V, 27 C | 0.91 | 0.011 % | 0.59 | 0.36 | 2.04 | 0.025 % |
| ss, 0.9 V, -40 C | -0.0006 | below 0.001 % | -0.0021 | 0.0025 | 0.0010 | below 0.001 % |
| ff, 1.2 V, 85 C | 484.7 | 6.06 % | 471.4 | 14.3 | 528.5 | 6.61 % |
| sf, 0.9 V, -40 C | -0.0063 | below 0.001 % | -0.012 | 0.0071 | 0.0009 | below 0.001 % |
| fs, 0.9 V, -40 C | 0.69 | 0.0087 % | 0.69 | 0.0023 | 0.54 | 0.0068 % |

At ff the net onto QB grows as QB falls, because MRP sees more voltage while M1 leaks less. Q leaks most at 0, where MRN has no voltage across it and M2 has all of it.

| ff, 1.2 V, 85 C | QB at VDD | 150 mV below | 300 mV below | 450 mV below |
|---|---|---|---|---|
| net onto QB (pA) | -18.8 | 438.1 | 465.9 | 484.7 |

The net into Q is 528.5 pA with Q at 0 and 478.9 pA at mid-rail. The worst net onto QB at ff is thus 0.48 nA, 6.1 % of Ictrl,min, and the worst into Q is 0.53 nA, 6.6 %. Both stay below the 10 % bound, which would hold for an Ictrl,min down to 5.3 nA. At tt the leakage is 250 to 530 times lower. At the cold corners it is below 0.01 pA, at the floor that gmin leaves, and only shows that leakage plays no part there.

The figure onto QB agrees with the quick single-device runs in Leakage onto QB and Q (DR1), which gave 0.50 nA through MRP at about 0.4 V less 0.02 nA through M1. M2 at 2/4 um was not run as a single device. The same bench on the schematic, `signoff sim signoff/thyristor_ring.toml leakage --corner ff --schematic`, gives 485.3 pA onto QB and 528.4 pA into Q at ff. The extracted and schematic figures differ by less than 0.2 %.

### Headroom

The headroom bench feeds the bias diode through the bench mirror, with the reference branch on its own source at the corner's supply, and the diode sets BN of the extracted stages.

- QB of a firing half is held and swept from VDD down by 0.45 V, with Q held at 0 so that M1 stays off, and the source reads the net sink current. The reference runs from 8 nA to 3 uA.
- A second sweep runs the reference from 0.1 uA to 20 uA in steps of 50 nA, with QB held at both ends of the swing.
- A device runs out of room where its VDS falls to the model's VDSAT. For the mirror this is the output device at VDD - V(BN). For the stack it is MCS, whose drain is the sink node, at the bottom of the swing. MCS cannot be probed on the extracted stage, so its VDSAT is taken from the bias diode, which has the same size and VGS.
- The bench also gives the current at which the net sink current at the bottom of the swing falls 1 % below its value with QB at VDD.

At ss the sweep gives the following, from `signoff sim signoff/thyristor_ring.toml headroom --corner tt,ss,ff,sf,fs`. The copy errors are against the mirror's reference, the sink against the mirror's output with QB at VDD, and the sink at the bottom of the swing against the reference.

| Ictrl | V(BN) | mirror Vsd | mirror copy error | sink copy error | sink change over the swing | sink node at the bottom | sink at the bottom |
|---|---|---|---|---|---|---|---|
| 8 nA | 0.417 V | 0.483 V | -0.54 % | -1.52 % | -0.35 % | 0.355 V | -2.39 % |
| 27 nA | 0.456 V | 0.444 V | -1.14 % | -3.32 % | -0.31 % | 0.322 V | -4.72 % |
| 89 nA | 0.499 V | 0.401 V | -1.45 % | -4.47 % | -0.26 % | 0.287 V | -6.10 % |
| 300 nA | 0.549 V | 0.351 V | -1.49 % | -4.78 % | -0.19 % | 0.246 V | -6.38 % |
| 1 uA | 0.612 V | 0.288 V | -1.58 % | -4.80 % | -0.20 % | 0.198 V | -6.49 % |
| 2 uA | 0.662 V | 0.238 V | -2.21 % | -5.93 % | -0.55 % | 0.165 V | -8.52 % |
| 3 uA | 0.696 V | 0.204 V | -4.00 % | -9.17 % | -1.43 % | 0.145 V | -14.05 % |

The sink copy error comes from MCS sitting at a lower VDS than the diode, and it is the same in every stage. Up to 1 uA the sink current changes by no more than 0.35 % over the swing. Past 2 uA the stack and then the mirror leave saturation, and the errors grow quickly. These figures agree with Sink headroom at ss, 0.9 V, -40 C, which gave 984 nA from the mirror, 937 nA in the sink and a change of -0.2 % at 1 uA.

The same run gives the margins at 1 uA and the currents where each part runs out of room at every corner.

| corner | V(BN) at 1 uA | mirror margin at 1 uA | stack margin at 1 uA | mirror at VDSAT | stack at VDSAT | sink 1 % down over the swing |
|---|---|---|---|---|---|---|
| tt | 0.560 V | 302 mV | 234 mV | 5.11 uA | 5.32 uA | 6.69 uA |
| ss | 0.612 V | 181 mV | 100 mV | 3.72 uA | 2.70 uA | 2.56 uA |
| ff | 0.513 V | 519 mV | 453 mV | 8.38 uA | 11.33 uA | 16.88 uA |
| sf | 0.562 V | 236 mV | 189 mV | 5.04 uA | 5.32 uA | 5.98 uA |
| fs | 0.619 V | 152 mV | 85 mV | 2.94 uA | 2.47 uA | 2.56 uA |

The stack runs out of room first at ss and fs, and the mirror at tt, ff and sf. The tightest corner is fs rather than ss, because its slow NMOS raises V(BN) and lowers the sink node (0.183 V at the bottom of the swing and 1 uA, against 0.198 V at ss). At 1 uA the stack keeps 85 mV above VDSAT at fs and 100 mV at ss, and the sink current falls by 0.18 % and 0.20 % over the swing. In current, the margin at 1 uA is 2.47 times at fs and 2.70 times at ss.

At ff and 8 nA the net sink current falls by 6.4 % over the swing. This is the leakage through MRP from the table above and not a lack of room. At the same point the sink draws 11.7 % more than the mirror gives, because MCS sits at a larger VDS than the diode, so the net discharge of QB stays above the reference.

### The range

| bound | value | set by | corner | figure | bound that the figure allows |
|---|---|---|---|---|---|
| Ictrl,min | 8 nA | net leakage into Q | ff, 1.2 V, 85 C | 0.53 nA, 6.6 % of 8 nA | 5.3 nA |
| Ictrl,max | 1 uA | stack at VDSAT | fs, 0.9 V, -40 C | 85 mV margin at 1 uA | 2.47 uA |

Both bounds are held with the present sizes. If the ring's tuning ratio needs more span at ff, the headroom allows Ictrl,max up to about 2.4 uA, which leaves the stack just inside saturation at fs and the sink within 1 % over the swing at ss and fs. The bench mirror has room up to 2.94 uA at fs, so it does not set this limit.

The leakage and headroom benches were not run with mismatch or at supplies other than the corner's own. The tuning bench below runs both ends of the range in the extracted ring.

## Layout

layout/thyristor_ring.tcl places four instances of the stage from build/mag in two rows. Stages 1 and 2 run left to right in the lower row, and stages 3 and 4 run back in the upper row, turned by 180 degrees. The rows share one VDD bus, and one n-well band under it joins their wells. The link from stage 2 to stage 3 turns on the right with BN and RST, and the crossed link from stage 4 to stage 1 turns on the left. The bias diode and the output buffer sit left of stage 1, so every link between stages is 2.5 to 10 um long.

`signoff run signoff/thyristor_ring.toml` gave the following for the ring.

| check or figure | result |
|---|---|
| drc | pass (KLayout deck and Magic full rules) |
| lvs | pass, 117 devices and 6 ports |
| pex | pass |
| thyristor_ring.area_um2 | 2182.5 |
| thyristor_ring.wiring_fF | 356.83 |

The extracted wiring capacitance on each stage output is below, summed over every capacitor of the extracted ring that touches the net (`signoff extract signoff/thyristor_ring.toml thyristor_ring`).

| net | o1 | o1b | o2 | o2b | o3 | o3b | o4 | o4b | ICTRL |
|---|---|---|---|---|---|---|---|---|---|
| wiring (fF) | 14.78 | 17.23 | 15.42 | 19.07 | 14.78 | 17.23 | 21.03 | 18.17 | 51.83 |

o4 carries the most, because it feeds the INB wiring of stage 1, which is longer inside the stage than IN's, and the buffer's input.

## Ring benches

The ring benches are command benches of signoff, run by benches/ring.tcl on the deck benches/ring.sp, with the runs and the measurement of cedryn/ring.tcl. Each ngspice run ramps VDD with RST high, releases RST two expected stage delays after the ramp, and feeds ICTRL through a pfet_01v8_lvt 16/8 um mirror whose reference branch runs from its own source at the corner's supply. Each buffer output carries 5 fF for the divider's input. The measurement takes the mid-rail crossings of OUT of every stage, where a crossing counts only once the node has passed from 30 % to 70 % of VDD. The period is the mean over three periods of stage 1's rising edges, after three periods of settling. The stage delay runs from an edge of OUT of one stage to the next edge of OUT of the following stage, of the opposite sense across the crossing, and is averaged over the four stages and both edges in the same window. A run is a valid ring only when the period is eight delays within 10 %. The number of fronts is eight delays over the period, rounded.

The runs are lengthened for a ring 1.3 times slower than an expected delay of 45 ns + 50 fC / Ictrl, which lies above the extracted stage's delay at every corner but at ss near the 1 MHz current, and the time step is capped at a fiftieth of that delay and at 40 ns. Every ngspice run has one thread and trtol=0.01. The slowest corner is ss, where the stage takes 6107 ns at 8 nA and 91.1 ns at 1 uA. A run that the ring outlasts while it still runs is made once more at the length its period asks (doc/budget.md, Bench lengths).

### Tuning range

The tuning bench runs the ring at Ictrl,min and Ictrl,max. The figures at tt, ss and ff are of the mended stage, from the tuning bench of `signoff run signoff/thyristor_ring.toml` at 40d1c77 on the extracted ring. Those at sf and fs are of the stage before the mend, from `signoff sim signoff/thyristor_ring.toml tuning startup --corner sf,fs`.

| corner | delivered at 8 nA | stage delay | delivered at 1 uA | stage delay | delay ratio |
|---|---|---|---|---|---|
| tt, 1.0 V, 27 C | 8.19 nA | 3319.1 ns | 996.0 nA | 66.472 ns | 49.9 |
| ss, 0.9 V, -40 C | 7.96 nA | 6107.3 ns | 984.2 nA | 91.095 ns | 67.0 |
| ff, 1.2 V, 85 C | 8.56 nA | 1579.1 ns | 1005.2 nA | 53.033 ns | 29.8 |
| sf, 0.9 V, -40 C | 7.95 nA | 4670.2 ns | 985.4 nA | 75.031 ns | 62.2 |
| fs, 0.9 V, -40 C | 8.10 nA | 2860.0 ns | 988.9 nA | 58.344 ns | 49.0 |

Every run was a valid ring with one front. The tuning_ratio row (at least 20) holds at tt, ss and ff, with the least margin at ff, and sf and fs are given for the skew rows. The bench mirror delivers 6.9 % more than Ictrl,min at ff, which lowers that ratio a little. The larger load of the mended stage lengthens the current-set part of the delay more than the fixed part, so the ratio grew at every corner (47.5, 63.0 and 28.9 before the mend).

The rise delay is longer than the fall delay, by 3.3 % (tt), 1.9 % (ss) and 5.6 % (ff) at 8 nA and by 3.6 %, 4.6 % and 3.6 % at 1 uA. The stage bench shows the same sense but less of it (Extracted stage above), so part of the difference comes from the ring's wiring. ICTRL couples 1.4 fF to o2b and about 0.45 fF to each other stage output in the extracted ring. With the first sizes and routing the gap was within 1.6 % at 8 nA and 4.5 to 9.5 % at 1 uA. The growth at 8 nA is not yet understood in full.

The VDD current at Ictrl,max, with ICTRL added, is 4.10 uA at tt, 2.66 uA at ss and 7.93 uA at ff on the mended stage, and was 2.64 uA at sf and 3.89 uA at fs before the mend. The yield row counts this sum against 5 uA at ss, sf and fs, 0.9 V and -40 C, and DR12 put fs at 3.13 uA before a faster latch and 3.86 uA after one. The resized stage gives 3.89 uA at fs.

### Current at 1 MHz

The current bench searches for the control current that gives a period of 1 us. It starts at 300 nA and steps on log current against log period, at most six steps, until the period lies within 0.5 % of 1 us. It then prints idd_ua, the mean current into the ring's VDD pin plus the control current over the measured periods. A dead or invalid ring at any step, a target outside the control range, or no point within 0.5 % after six steps stops the bench with an error, so the row then has no figure and fails. The figures are of the mended stage, from `signoff sim signoff/thyristor_ring.toml current --corner CORNER` at 40d1c77 on the extracted ring, one corner a run.

| corner | steps | frequency | ICTRL | VDD pin | idd_ua |
|---|---|---|---|---|---|
| tt, 1.0 V, 27 C | 3 | 0.9994 MHz | 434.5 nA | 1.669 uA | 2.104 |
| ss, 0.9 V, -40 C | 3 | 0.9952 MHz | 644.1 nA | 1.213 uA | 1.857 |
| ff, 1.2 V, 85 C | 3 | 1.0001 MHz | 287.1 nA | 3.553 uA | 3.840 |

The ring_current row (at most 5 uA) is met at every corner, with the least margin at ff, and the design value of 4 uA as well. `cedryn rows` predicts 1.990, 1.733 and 3.659 uA, 5 to 7 % low, and doc/sizing.md splits that into C V, fight and leakage. Before the mend the figures were 1.834, 1.569 and 3.310 uA: the larger load takes about 26 % more control current for 1 MHz, and the wider latch PMOS leak more at ff and 85 C, where at 8 nA the ring's VDD pin draws 1.05 uA.

### Supply sensitivity

The supply bench (benches/supply.sp, run by benches/ring.tcl) holds the supply row. It searches the control current for a 1 us period with the ring at 1.0 V, in the same steps as the current bench, and reuses the last step as the 1.0 V point. It then sweeps 0.9, 1.0, 1.1 and 1.2 V at three fixed control currents: Ictrl,min, that 1 MHz current and Ictrl,max. At each end of the range the 1.0 V run comes first, and the other three runs of a sweep are set for its stage delay. Only the ring's VDD and RST follow the swept supply, and the mirror keeps its own 1.0 V source (DR15), so ICTRL stays put. The edges and the valid-ring test of each run use that run's own supply. Each sweep's change is (largest - smallest) over its delay at 1.0 V, and supply.delay_change_pct, the figure of the row, is the worst of the three. The sweeps at the two ends are also rows of their own in signoff/thyristor_ring.toml (supply_sensitivity_min_current and supply_sensitivity_max_current). No figure is printed when ICTRL moves by more than 0.2 % or when any run is dead or invalid, so the max rows then fail.

The figures below are of the mended stage, from `signoff sim signoff/thyristor_ring.toml supply --corner CORNER` at eb919ba on the extracted ring, one corner a run. The supply bench of the sign-off run in `.ci/run` on main at 705cc69 printed the same delays and changes at every corner and current. Stage delays are in ns.

| corner | ICTRL | 0.9 V | 1.0 V | 1.1 V | 1.2 V | change |
|---|---|---|---|---|---|---|
| tt, 27 C | 8 nA (Ictrl,min) | 3332.95 | 3319.10 | 3303.40 | 3286.66 | 1.39 % |
| tt, 27 C | 435.1 nA (1 MHz) | 125.45 | 125.07 | 125.12 | 125.25 | 0.30 % |
| tt, 27 C | 1 uA (Ictrl,max) | 67.25 | 66.47 | 66.33 | 66.39 | 1.39 % |
| ss, -40 C | 8 nA (Ictrl,min) | 6061.51 | 5957.48 | 5862.88 | 5772.91 | 4.84 % |
| ss, -40 C | 629.3 nA (1 MHz) | 129.05 | 125.25 | 123.98 | 123.31 | 4.58 % |
| ss, -40 C | 1 uA (Ictrl,max) | 90.78 | 85.89 | 84.55 | 84.03 | 7.86 % |
| ff, 85 C | 8 nA (Ictrl,min) | 1540.15 | 1558.69 | 1575.27 | 1590.65 | 3.24 % |
| ff, 85 C | 281.2 nA (1 MHz) | 124.44 | 125.02 | 125.57 | 126.04 | 1.28 % |
| ff, 85 C | 1 uA (Ictrl,max) | 53.00 | 52.86 | 52.98 | 53.18 | 0.59 % |

The row (at most 10 %) is met at every corner and every current, so supply_sensitivity is 1.39 % at tt, 7.86 % at ss and 3.24 % at ff. The design target of 7 % is met everywhere but at ss and Ictrl,max. The ICTRL column gives the set current, and ICTRL moved by less than 0.0001 % over each sweep.

At tt and ss the delay falls as VDD rises, because the latch and the feedback phase speed up, and at ss that part weighs most at Ictrl,max, where the delay is shortest. At ff it rises with VDD, most at Ictrl,min, because there the charge of the input edge wins (Supply sensitivity in the stage's sizing). The test fixture-ss in tests/supply.test works the ss figures out by hand from the printed delays, (129.045 - 123.313) / 125.250 = 4.58 % at the 1 MHz current and (90.782 - 84.033) / 85.894 = 7.86 % at Ictrl,max.

### Start cases

The startup bench runs the ring at 89.4 nA, the geometric mean of the range, from three starts and prints the number of fronts after three periods: the preset start of every other bench, a power-up with RST held low, and a start at full supply from the latch pattern (1,0,0,1) of stage outputs with RST low, set by .ic. The pattern holds three fronts when it is set. The figures are from `signoff sim signoff/thyristor_ring.toml startup --corner tt,ss,ff` and `signoff sim signoff/thyristor_ring.toml tuning startup --corner sf,fs` on the extracted ring.

| corner | preset | free power-up | pattern (1,0,0,1) | stage delay, preset |
|---|---|---|---|---|
| tt | 1 | 1 | 1 | 355.6 ns |
| ss | 1 | 1 | 1 | 555.3 ns |
| ff | 1 | 1 | 1 | 225.1 ns |
| sf | 1 | 1 | 1 | 532.4 ns |
| fs | 1 | 1 | 1 | 371.9 ns |

Every start ended with one front, and the free and pattern starts gave the preset's period within 0.02 %. In the tt pattern run OUT of stage 1 fell 0.6 ns after the start and rose 316 ns later, and from its next edge on it switched at the one-front spacing, so the three fronts merged within the first period. The merging is not certain in general, because mismatch can hold fronts apart, so every other bench starts from the preset.

### Reset yield and skew

The yield bench (benches/yield.sp, run by benches/ring.tcl) decides yield.works from the ring's ports and supply alone, because under a layout fault only the nets labelled in the ring's top cell (ICTRL, RST, OUT, OUTB, VDD and VSS) can be probed (DR5). It runs the ring at Ictrl,min and at Ictrl,max. A sample works when OUT shows three whole periods after one settling period following the release of RST, the periods agree within 10 % of their mean, OUTB is complementary, and the mean of the ring's VDD pin plus ICTRL over those periods stays below 5 uA at both ends. The mirror's reference branch runs from its own source and is not counted (DR12). A dead ring scores 0 and never voids the run, while an ngspice error or unreadable data fails it.

The Ictrl,min run is long enough for a ring 1.6 times slower than the expected delay (DR6). The deck stops the transient every half expected period and ends the run early when OUT has not crossed mid-rail for two expected periods (dead), or once the periods it needs are in (done). Run by hand at ss with ICTRL cut by 1.5 and by 1.6, the ring's periods were 1.44 and 1.52 times nominal and both scored 1 inside the run length.

At nominal, from `signoff sim signoff/thyristor_ring.toml yield --corner sf,fs,ss --samples 0` on the extracted ring:

| corner | period at 8 nA | period at 1 uA | VDD pin plus ICTRL at 8 nA | at 1 uA | works |
|---|---|---|---|---|---|
| ss, 0.9 V, -40 C | 38.64 us | 611.6 ns | 0.037 uA | 2.81 uA | 1 |
| sf, 0.9 V, -40 C | 37.36 us | 600.3 ns | 0.034 uA | 2.63 uA | 1 |
| fs, 0.9 V, -40 C | 22.88 us | 466.8 ns | 0.075 uA | 3.89 uA | 1 |

skew_reset (at least 1 at sf and fs) is met. DR12 put fs at 3.86 uA for a faster latch, and the resized stage gives 3.89 uA, 1.1 uA below the 5 uA bound.

reset_yield runs 50 mismatch samples with fixed seeds at ss. From `signoff run signoff/thyristor_ring.toml` on the stage found by hand, clean and under the planted fault reset_undersized, which then shrank the reset NMOS of both halves from 0.5/0.35 um to 0.42/20 um, about half the least W/L that resets at ss (Reset margin). For the applied stage tools/fault_patch.tcl writes the patch from 0.42/0.35 um to 0.42/20 um, 0.53 of the boundary, and its sign-off run above caught the fault too:

| | clean stage | reset_undersized |
|---|---|---|
| yield.works, mean of 50 samples | 1.0 | 0 |
| period at 8 nA | 33.0 to 43.9 us, sigma 6.4 % of the mean | no period, every run ended as dead |
| VDD pin plus ICTRL at 1 uA | 2.70 to 2.95 uA | 7.3 uA at nominal |
| CPU a sample | 17.7 s on average | 2.8 s on average |

The row (at least 0.95) is met, and the fault is caught. The mismatch spread of the period at 8 nA is 6.4 % (one sigma) over the 50 samples, well below the 16 % that DR6 estimated, so the 1.6 times run length has a wide margin.

The time-step cap was checked before the yield row by a bench without a row (`signoff sim signoff/thyristor_ring.toml timestep --corner ss,sf,fs`), on the extracted ring at 8 nA (DR13).

| corner | delay at a 40 / 10 / 2 ns cap | 40 ns against 2 ns | edges at every cap |
|---|---|---|---|
| ss | 4830.2 / 4829.6 / 4829.1 ns | +0.023 % | 77 |
| sf | 4670.2 / 4669.5 / 4669.2 ns | +0.022 % | 79 |
| fs | 2860.0 / 2859.7 / 2859.9 ns | +0.0015 % | 129 |

The caps agree within 0.5 % with the same edge count at all three corners, so every ring bench keeps the 40 ns cap.

### Ring against the stage bench

At tt and 89.4 nA the ring's period is 2845.0 ns. The stage bench (`signoff sim signoff/thyristor_ring.toml stage_delay --corner tt,ss,ff,sf,fs`) gives 353.96 ns at 89 nA for one extracted stage driven by another, so eight stage delays are 2831.7 ns, 0.47 % below the ring's period. A test (ring-against-stage in tests/ring.test) runs the ring's measurement on the edges of that ring run, kept in tests/fixtures, and holds the two within 5 %.

## Temperature

The tempco bench (`tclsh benches/ring.tcl tempco`, a command bench of signoff at tt) runs the extracted ring at 1.0 V at -40, 0, 27, 60 and 85 C, each at the same header with its .temp line changed. It first searches the control current for a 1 us period at 27 C, in the same steps as the current bench. The current into the bias diode is then held at its 27 C value at every temperature, because the mirror's copy ratio moves with temperature. For each temperature the bench searches the mirror's reference, with the ring held in preset by RST, in an operating point of benches/control.sp, scaling the reference by the share it missed until the current is within 0.02 % of the 27 C value (four steps at most). The ring run at that reference must then deliver ICTRL within 0.2 % of its 27 C value over the measured periods, or the bench stops with an error. Ictrl,min and Ictrl,max are held the same way. A dead or invalid ring at any point also stops the bench, so the max row never sees a figure (DR4). tempco.ppm_per_c is the largest magnitude of the slopes between neighbouring temperatures at the 1 MHz current, each over the delay at 27 C, and the same figure at Ictrl,min and Ictrl,max is printed beside it.

The figures below are of the mended stage, from `signoff sim signoff/thyristor_ring.toml tempco --corner tt` at 40d1c77. Stage delays are in ns.

| ICTRL at 27 C | -40 C | 0 C | 27 C | 60 C | 85 C | largest slope | mirror reference, -40 / 85 C |
|---|---|---|---|---|---|---|---|
| 8.19 nA (Ictrl,min) | 4567.57 | 3800.82 | 3319.10 | 2758.73 | 2353.14 | -5775 ppm/C, -40 to 0 C | 8.100 / 7.916 nA |
| 434.47 nA (1 MHz) | 141.710 | 131.624 | 125.074 | 117.321 | 111.580 | -2016 ppm/C, -40 to 0 C | 437.46 / 433.46 nA |
| 995.96 nA (Ictrl,max) | 72.351 | 68.808 | 66.472 | 63.682 | 61.612 | -1332 ppm/C, -40 to 0 C | 1004.05 / 997.21 nA |

The delay falls as the temperature rises at every current, and the slope is steepest in the cold, from -40 to 0 C. delay_tempco (at most 1000 ppm/C, a stretch row) is not met at the 1 MHz current, and the row stays in signoff/pending with its figure. Before the mend the same bench gave 2032 ppm/C (sign-off run of the area choice at 57457ff).

### Where the slope comes from

`bin/cedryn predict --tempco tt 434.474e-9` splits the predicted delay of the mended stage into its terms from the fits at the five temperatures (design/fit/tt@-40.tcl to tt@85.tcl and tt.tcl, at 538e488).

| term at 434 nA | -40 C | 27 C | 85 C |
|---|---|---|---|
| t_lin | 121.5 ns (85.7 %) | 106.9 ns (83.9 %) | 97.5 ns (82.3 %) |
| t_sat | 12.3 ns (8.7 %) | 12.3 ns (9.6 %) | 12.2 ns (10.3 %) |
| tail | 7.95 ns (5.6 %) | 8.28 ns (6.5 %) | 8.77 ns (7.4 %) |
| predicted delay | 141.7 ns | 127.5 ns | 118.4 ns |

t_lin carries the slope. Vth,p at the control current falls with temperature (from 0.712 V at -40 C to 0.517 V at 85 C at 334 nA on the stage before the mend, 1.56 mV a degree), so the charge that the sink must take from QB before M2 turns on falls with it, and t_lin falls by 20 %. The sink's copy ratio against the bias diode rises by 2.4 % over the same span, which shortens t_lin a little more. t_sat stays within 1 % over the span. In its formula the overdrive at the criterion current grows as kp falls, which offsets the slower rise of M2's current. The tail grows by 3.6 % and takes back a little of the fall. At Ictrl,min t_lin is 93 % of the delay at -40 C, so the slope is steepest there, and at Ictrl,max t_sat and the tail together are a fifth of it and the slope is flattest.

The model gives the bench's sign and its steepest step at all three currents, with a slope a little smaller than the bench's:

| current | predicted largest slope | bench | predicted over bench |
|---|---|---|---|
| 8.19 nA | -5629 ppm/C | -5775 ppm/C | 0.97 |
| 434.47 nA | -1780 ppm/C | -2016 ppm/C | 0.88 |
| 995.96 nA | -1150 ppm/C | -1332 ppm/C | 0.86 |

On the stage before the mend the ratios were 0.98, 0.91 and 0.92, and with the first model (eq. (2) from zero current and a fixed latch delay) 0.90, 0.71 and 0.58. Its t_sat, a quarter of the delay at Ictrl,max and fitted with kp in strong inversion, grew by 15 % from -40 to 85 C and took back nearly half of t_lin's fall, while in the extracted ring the delay at Ictrl,max falls by 14 %. The present model predicted 9.3 % there on that stage. The test bench-model in tests/predict_tempco.test holds the predicted slope at the 1 MHz current to within a factor of 1.5 of the bench's, with the same sign and step, against the bench's output kept in tests/fixtures/tempco_tt.txt. A second test (bench-hand) works the bench's figure out by hand from its printed delays, (132.073 - 143.020) / 40 / 125.007 = -2189 ppm/C.

### Levers for the sizing step

The slope follows the share of the delay that tracks Vth,p. The levers that `cedryn size --objective tempco` will try are:

- the share of the delay outside t_lin, since t_sat and the tail grow with temperature and offset part of t_lin's fall;
- the current density of M2 at the criterion current, closer to the point where its current does not move with temperature, which lowers the slope of Vth,p;
- the copy ratio of the sink against the bias diode over temperature, which the sizes of MCS and the bias diode set.

At the 1 MHz point the slope must come down by a factor of 2.2 to meet 1000 ppm/C, so none of these alone is likely to be enough. A row that three recorded attempts cannot bring under 1000 ppm/C stays printed as unmet with its best figure.

## Lock time

The ring is proved in a charge-pump PLL that multiplies 32.768 kHz by 32. The lock bench closes the loop around the extracted ring at tt and 1.0 V with the transistor-level PFD, pump and V-to-I, the filter as the kit's MIM units and poly resistor, and an XSPICE divide-by-32, and starts it 5 % below the target (doc/pll_parts.md, Lock bench).

| figure | value |
|---|---|
| Icp | 149.7 nA |
| R, C1, C2 | 0.6445 MOhm, 406.6 pF, 14.47 pF |
| phase margin after the 18-degree sampling delay | 51 degrees at tt, 45.9 at the ff loop gain |
| MIM area of C1 and C2 | 208,000 um2 drawn (520 units of 20 um) |
| static phase offset from the leakage at ff, 85 C, 1.2 V | 28.8 ns |
| lock estimate of `cedryn pll` | 519 us |
| lock.lock_time_us | 549.3 us, against at most 1000 us (stretch row) |

The figures are of the mended stage. The lock time is from `signoff sim signoff/thyristor_ring.toml lock --corner tt` with the code of 538e488 and the loop values of 6e2115c, and the loop values from `bin/cedryn pll` with the code of 538e488 (design/pll.tcl at 6e2115c). Icp, the static offset, the estimate and the lock time came out as before the mend, because C1 and C2 scale with the VCO gain and the crossover, the margin and the start stay the same.

# Delay model

Cedryn predicts the stage delay before layout from the sizes in cells/thyristor_stage.spice, device data fitted at each corner, and its own wiring estimate. It never reads an extracted netlist. The delay is the sum of three terms.

- t_lin = (Q_QB + Qin) / (r Ictrl - Ileak) is eq. (1) of Properties and Design of CMOS Thyristor Delay Elements (Section II) with three additions. Q_QB is the charge that leaves QB while it falls by Vth,p, Qin is the charge that the input edge puts on QB, Ileak is the net leakage onto QB against the sink, and r is the sink's own current over the control current.
- t_sat is eq. (2) of the same section, (6 Cg2^2 Cg1 Vth,n / (kp Ictrl^2))^(1/3), started where t_lin ends. There M2 already carries the criterion current, so its overdrive is v0 = sqrt(2 Ictrl / kp) and not zero. With QB falling at a = r Ictrl / Cg2, Q reaches Vth,n when (v0 + a t_sat)^3 = v0^3 + 6 a Cg1 Vth,n / kp, which is eq. (2) when v0 is zero.
- The tail runs from Q's mid-rail crossing to OUT's, as the mean of both edges. It holds Q's last rise through the feedback and the NOR latch, and it is read from a table fitted against VDD and control current, not from the latch alone.

Vth,p and Vth,n are constant-current thresholds read where M2 and M1 carry Ictrl, so they fall with the current. Cg2 is the charge on QB over its swing divided by the swing, read up to a drop of 0.5 V, because past that M2 is inverted and Q is already rising. It holds the gate of M2, the drains of M1, MRP and MEN, the load capacitor, and a wiring estimate of 1.6 fF for each device terminal on the node (8 fF on QB and on Q). Cg1 is the same for Q over its swing from 0 to VDD/2. Qin is fitted at 0.9 V and 1.2 V and taken linear in VDD at the corner's own supply. At another supply t_lin and t_sat move as the drawn stage's time to Q does (Fits below), because Qin alone gave the wrong sense at ss.

The first model used eq. (2) from zero current in M2 and a fixed latch delay of the NOR latch alone. Eq. (2) then counted the rise of M2's current up to the criterion a second time, after t_lin had already counted it, and ran 1.6 to 5.9 times the time that the extracted stage took from the end of t_lin to Q's mid-rail crossing, in a quick run of the stage bench's circuit with an ideal control current at tt, ss and ff (5 currents from 8 nA to 1 uA, not kept). That is what made the model 3 to 13 % long at tt and 16 to 22 % long at ff. The latch alone took under 1 ns, while the tail on the extracted stage takes 4 to 95 ns.

## Fits

`bin/cedryn fit CORNER` writes design/fit/CORNER.tcl from fourteen ngspice runs on the devices at the netlist's sizes. The runs are DC sweeps of M1 and M2, an operating point of the off currents, small-signal capacitance of QB and Q at 21 or more bias points each, a transient of one half at 0.9 V and at 1.2 V, a transient of the latch with the next stage as its load, four transients of the drawn stage for the tail, and for the ring current a chain of three drawn stages at the ring's 1 MHz period with operating points of the stage held in each state (doc/sizing.md, The ring current). The drawn stage is the netlist with the diffusion areas that the layout gives every device (ad = as = 0.29 W um2, pd = ps = 2 (W + 0.29) um) and Cedryn's wiring estimate on QB and Q (8 fF), OUT (16 fF) and OUTB (14.4 fF), the last two counting the next stage's inputs. Ideal complementary edges drive it, a second drawn stage loads it, and its sinks take 5 nA to 1.5 uA through the ring's bias diode, at 0.9, 1.0, 1.1 and 1.2 V. Each run also times the input edge to Q's mid-rail crossing (to_q), a second simulation of t_lin + t_sat. The ring's bias diode, which sets r, is read from cells/thyristor_ring.spice. Each fit records the stage's sizes and the bias diode's, and a test fails when either differs from the netlists (DR14), so every resize is fitted again. tt is also fitted at -40, 0, 60 and 85 C (`bin/cedryn fit tt@T`, into design/fit/tt@T.tcl) for the Temperature section. The figures below are from the committed fits of the five corners. Thresholds are given at 10 nA, 100 nA and 1 uA.

| corner | Vth,p (V) | Vth,n (V) | kp of M2 (uA/V2) | kp of M1 (uA/V2) | Cg2 over 0.5 V (M2 gate, load), fF | Cg1 (M1 gate, NOR gates), fF |
|---|---|---|---|---|---|---|
| tt | 0.362 / 0.502 / 0.746 | 0.366 / 0.459 / 0.576 | 28.4 | 162 | 47.69 (17.6, 29.6) | 5.89 (0.88, 4.46) |
| ss | 0.589 / 0.707 / 0.907 | 0.469 / 0.550 / 0.655 | 27.8 | 224 | 51.84 (16.7, 34.7) | 4.31 (0.73, 3.00) |
| ff | 0.161 / 0.316 / 0.593 | 0.270 / 0.377 / 0.505 | 31.0 | 117 | 50.38 (24.7, 25.1) | 6.41 (1.04, 4.88) |
| sf | 0.644 / 0.761 / 0.954 | 0.386 / 0.466 / 0.568 | 25.6 | 243 | 47.23 (17.1, 29.6) | 4.06 (0.82, 2.68) |
| fs | 0.357 / 0.482 / 0.710 | 0.485 / 0.565 / 0.667 | 31.2 | 261 | 47.51 (17.4, 29.6) | 5.75 (0.73, 4.48) |

| corner | Ileak onto QB (pA) | leakage into Q (pA) | Qin at 0.9 / 1.2 V (fC) | r at 8 nA / 1 uA | latch rise / fall (ns) |
|---|---|---|---|---|---|
| tt | 0.889 | 2.05 | 0.705 / 1.469 | 1.050 / 0.982 | 1.15 / 0.58 |
| ss | -0.021 | 0.011 | 0.156 / 0.818 | 0.983 / 0.950 | 1.70 / 0.75 |
| ff | 486 | 528 | 1.326 / 2.256 | 1.115 / 1.007 | 0.83 / 0.48 |
| sf | -0.027 | 0.011 | -0.019 / 0.618 | 1.023 / 0.969 | 1.52 / 0.52 |
| fs | 0.673 | 0.552 | 1.078 / 1.840 | 0.975 / 0.946 | 1.50 / 0.86 |

| corner | tail at 8 nA, own VDD (0.9 / 1.2 V), ns | tail at 1 uA, own VDD (0.9 / 1.2 V), ns | t_lin + t_sat against to_q, 15 nA to 500 nA |
|---|---|---|---|
| tt | 22.06 (39.53 / 7.99) | 5.39 (6.51 / 4.03) | +10.3 to +14.6 % |
| ss | 95.36 (95.36 / 15.24) | 9.14 (9.14 / 4.31) | +7.0 to +10.6 % |
| ff | 5.40 (19.40 / 5.40) | 3.80 (6.19 / 3.80) | +16.5 to +19.3 % |
| sf | 35.06 (35.06 / 4.27) | 7.89 (7.89 / 2.89) | +5.0 to +8.1 % |
| fs | 100.53 (100.53 / 21.18) | 8.50 (8.50 / 5.07) | +11.2 to +17.2 % |

The tail grows at low current and at low supply, most at ss and fs, where Q rises slowly through M2 near threshold. At ss and 481 nA it is 10.81 ns at 0.9 V and 5.64 ns at 1.2 V, against 10.61 and 5.70 ns from the parts deck on the extracted stage (test tail-parts-ss in tests/tail.test). t_lin + t_sat runs 5 to 19 % longer than the drawn stage's to_q at every corner (test to-q-second holds it within 25 %), while the whole delay comes within 5 % of the extracted ring (below). The extracted stage is 4 to 7 % slower than the drawn stage before its tail, which we take to be the coupling of IN onto QB in the layout (it adds to Qin) and the rest of the extracted wiring. This is an inference from the two runs, not a measured split.

At ss and sf the off currents sit at a floor of about 0.01 pA that the kit's models give at -40 C, so the sign of Ileak there carries no meaning. At ff, where 0.49 nA of leakage opposes the sink, the leakage term lengthens t_lin at 8 nA by about 5 %.

The tests in tests/cedryn.test hold the fits to second simulations at tt. Put back on the device in a direct operating point, the fitted Vgs at 100 nA gives 100 nA within 1 %. ngspice's own BSIM threshold at that bias is 0.421 V for M2 against the fitted 0.502 V, and 0.516 V for M1 against 0.459 V, because the two are defined differently. Cg2 over 0.5 V is 47.69 fF against 47.67 fF from a ramp of the node with its current integrated, and Cg1 is 5.889 fF against 5.891 fF. The QB charge at a 0.35 V drop is 16.25 fC against 16.24 fC. The sink ratio at 100 nA agrees with a direct operating point (1.0038 in both). Qin at 0.9 V and 1.2 V is 0.705 and 1.469 fC against 0.693 and 1.448 fC integrated into a source that holds QB at VDD through the same edge (test qin-held). tests/predict.test holds t_lin, t_sat and the tail against a hand calculation written out in the test.

## Prediction against the extracted ring

The model bench (`tclsh benches/ring.tcl model`) runs the extracted ring at five control currents spread logarithmically from 8 nA to 1 uA. It then calls `bin/cedryn predict` at run time with the currents that the mirror delivered, and prints model.error_pct, the worst |predicted - simulated| / simulated. A dead or invalid ring at any point gives no figure. The figures below are from `signoff sim signoff/thyristor_ring.toml model --corner tt` on the extracted ring, with the model of this section, in ns, and the sign-off run of .ci/run at 25e3c9a gave the same 2.63 %.

| ICTRL | simulated | predicted | t_lin | t_sat | tail | error |
|---|---|---|---|---|---|---|
| 8.19 nA | 2608.3 | 2562.4 | 2335.2 | 205.22 | 22.02 | -1.8 % |
| 27.13 nA | 957.69 | 962.04 | 855.93 | 87.54 | 18.57 | +0.5 % |
| 89.97 nA | 355.61 | 364.97 | 314.93 | 36.39 | 13.65 | +2.6 % |
| 299.06 nA | 136.19 | 138.75 | 115.36 | 14.54 | 8.85 | +1.9 % |
| 995.96 nA | 55.252 | 54.481 | 43.437 | 5.646 | 5.398 | -1.4 % |

model.error_pct is 2.63 % against the row's 30 %, and every point lies within the 20 % that the clean model must hold. With the first model (eq. (2) from zero current and the latch alone) the same ring gave 12.71 %, with every point long. t_lin is 91.1 % of the prediction at 8 nA and 79.7 % at 1 uA, t_sat 8.0 % and 10.4 %, and the tail 0.9 % and 9.9 %.

The planted fault model_cg2_halved halves what `cedryn::model::cg2` returns, which halves the QB charge in t_lin and makes QB fall twice as fast in t_sat. Under it the fault run of `signoff run signoff/thyristor_ring.toml` (.ci/run on a clean clone at 25e3c9a) gave -46.7 to -41.6 % at the five points and model.error_pct = 46.65 %, so the row fails and the fault is caught. With the first model the same run gave 44.39 %.

The same fits give these errors against the ring's delays from the tuning and current benches at the other corners (`tclsh` on cedryn::model::terms, not a bench): ss -0.9 % (7.96 nA), -0.4 % (504 nA) and -4.7 % (984 nA), ff +4.9 %, +2.8 % and +2.4 % (8.56, 213 and 1005 nA), sf -2.7 % and -13.3 %, and fs -0.2 % and -0.6 % at 8 nA and 1 uA. With the first model ff was +15.5 %, +20.0 % and +21.5 %. sf at 1 uA is now the weakest point, short by 13.3 %. There Vth,p reaches 0.95 V against a 0.9 V supply, so QB's swing stops at VDD and the feedback starts from a hard-on M2, which the square law of t_sat does not hold well. We take this to be the cause, but it was not measured. sf holds only the skew_reset row, so no prediction of the sizing step rests on it.
