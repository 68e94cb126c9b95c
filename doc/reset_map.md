# Reset map

The reset map gives, for a range of main-device sizes, the smallest reset devices of the stage that still reset a half at 0.9 V and -40 C in the ss, sf and fs corners. It is a pre-layout tool. Every point runs on a copy of the stage (cells/thyristor_stage.spice) in which only the named devices are resized, so the extracted stage may differ. The sign-off figures of the reset are those of the reset bench in the datasheet (Reset margin).

## How the map is made

The two devices fail in different ways (DR11). Below the MRN boundary the half hangs with Q between the rails and the ring stops, so that boundary is given as the ratio of MRN W/L to M2 W/L. The published ratio of 0.6 (Properties and Design of CMOS Thyristor Delay Elements, Section IV.D) stands beside it for comparison and is never a pass mark. MRP only recharges QB once MRN has broken the loop. An MRP too weak leaves QB short of VDD at the next rising input, and the ring then runs fast instead of stopping, so its boundary is a bound on the period and a least MRP W/L.

An MRN point runs one schematic stage with its sinks at Ictrl,max (1 uA) through the bench mirror and the 2/4 um bias diode, as the reset bench does (benches/reset.sp). IN rises, half A fires and latches, and IN then falls. The point passes when Q has fallen to 10 % of VDD (and QB risen to 90 %) within 320 ns of the falling edge, half a ring period at Ictrl,max taken as four stage delays of 80 ns. M2 and M1 take each main size of the tables, and every other device keeps its netlist size. MRN is lengthened at its netlist W (0.42 um) by 8 bisection steps on log L, between its own L and 80 um, or down to the kit's shortest L when the own size fails. A device longer than 20 um is a series stack of equal parts, because the kit's models end there. The boundary is the longest passing L.

An MRP point runs the whole ring (cells/thyristor_ring.spice) at Ictrl,max through the bench mirror of benches/ring.sp, built of the stage as drawn: every device with its own diffusion stripes and Cedryn's wiring estimate on QB, Q, OUT and OUTB. MRP, M2 and M1 are resized in both halves of every stage. The trial passes when its period lies within 2 % of the period of the same ring whose QB nodes are also tied to VDD by an ideal switch while the input is low (DR16). The switch adds no capacitance to QB. It is closed while IN is below 15 % of VDD, with a hysteresis of 2 % of VDD either side, so it does not hold QB through the input's rising edge. A trial that is no valid ring fails, and a reference that is no valid ring stops the map. The search starts at MRP 0.42/2 um, the least of the sizing grid. Where that passes, MRP is lengthened at W = 0.42 um up to 16 um, and where it fails, it is widened at L = 2 um up to 4 um, because a shorter MRP leaks past the 10 % bound at ff. Each search takes 6 bisection steps on log L or log W, and the boundary is the least passing W/L.

The map made 1074 runs in 6445 s of wall time and 29768.5 s of ngspice transient analysis time, on 5 workers with one thread each. The searches run in parallel, and each search runs its steps in turn.

## Boundaries

The map holds 13 main sizes. With M1 at 0.5/0.5 um, M2 takes W of 1 um at L = 2 um, 2.5 um at L = 3 um, 1, 2, 3 and 4 um at L = 4 um and 2 um at L = 8 um. With M1 at 1/1 um, M2 takes W of 1 um at L = 2 um, 2.5 um at L = 3 um, 1, 2 and 3 um at L = 4 um and 2 um at L = 8 um. `cedryn rows` reads a candidate's boundaries from the points of its own M2 L and M1, interpolated linearly in M2 W, and refuses any main size that falls outside them.

The row of today's stage is marked. Its own MRN ratio is 2.4 (MRN 0.42/0.35 um against M2 2/4 um). Lengths and widths are in um. The tables are from `cedryn resetmap --workers 5`.

### ss, 0.9 V, -40 C

| M1 W/L | M2 W/L | MRN boundary L | MRN W/L over M2 W/L | published | MRP boundary W/L | MRP boundary size | search |
|---|---|---|---|---|---|---|---|
| 0.5/0.5 | 1/2 | 10 | 0.084 | 0.6 | 0.142 | 0.42/2.95 | in L |
| 0.5/0.5 | 2.5/3 | 6.27 | 0.0804 | 0.6 | 0.157 | 0.42/2.68 | in L |
| 0.5/0.5 | 1/4 | 19.7 | 0.0852 | 0.6 | 0.125 | 0.42/3.36 | in L |
| 0.5/0.5 | 2/4 (today's stage) | 10.7 | 0.0788 | 0.6 | 0.147 | 0.42/2.86 | in L |
| 0.5/0.5 | 3/4 | 7.12 | 0.0786 | 0.6 | 0.157 | 0.42/2.68 | in L |
| 0.5/0.5 | 4/4 | 5.4 | 0.0777 | 0.6 | 0.167 | 0.42/2.51 | in L |
| 0.5/0.5 | 2/8 | 22.4 | 0.075 | 0.6 | 0.125 | 0.42/3.36 | in L |
| 1/1 | 1/2 | 9.38 | 0.0895 | 0.6 | 0.138 | 0.42/3.05 | in L |
| 1/1 | 2.5/3 | 5.88 | 0.0857 | 0.6 | 0.157 | 0.42/2.68 | in L |
| 1/1 | 1/4 | 18.9 | 0.0889 | 0.6 | 0.121 | 0.42/3.47 | in L |
| 1/1 | 2/4 | 10 | 0.084 | 0.6 | 0.142 | 0.42/2.95 | in L |
| 1/1 | 3/4 | 6.83 | 0.082 | 0.6 | 0.157 | 0.42/2.68 | in L |
| 1/1 | 2/8 | 21 | 0.0799 | 0.6 | 0.121 | 0.42/3.47 | in L |

### sf, 0.9 V, -40 C

| M1 W/L | M2 W/L | MRN boundary L | MRN W/L over M2 W/L | published | MRP boundary W/L | MRP boundary size | search |
|---|---|---|---|---|---|---|---|
| 0.5/0.5 | 1/2 | 19.7 | 0.0426 | 0.6 | 0.184 | 0.42/2.28 | in L |
| 0.5/0.5 | 2.5/3 | 12.9 | 0.0391 | 0.6 | 0.203 | 0.42/2.07 | in L |
| 0.5/0.5 | 1/4 | 37.3 | 0.0451 | 0.6 | 0.157 | 0.42/2.68 | in L |
| 0.5/0.5 | 2/4 (today's stage) | 21.5 | 0.0391 | 0.6 | 0.184 | 0.42/2.28 | in L |
| 0.5/0.5 | 3/4 | 15 | 0.0374 | 0.6 | 0.203 | 0.42/2.07 | in L |
| 0.5/0.5 | 4/4 | 11.4 | 0.037 | 0.6 | 0.21 | 0.42/2 | in L |
| 0.5/0.5 | 2/8 | 38.1 | 0.0441 | 0.6 | 0.157 | 0.42/2.68 | in L |
| 1/1 | 1/2 | 19.7 | 0.0426 | 0.6 | 0.179 | 0.42/2.35 | in L |
| 1/1 | 2.5/3 | 12.9 | 0.0391 | 0.6 | 0.197 | 0.42/2.13 | in L |
| 1/1 | 1/4 | 35.7 | 0.047 | 0.6 | 0.147 | 0.42/2.86 | in L |
| 1/1 | 2/4 | 21 | 0.04 | 0.6 | 0.179 | 0.42/2.35 | in L |
| 1/1 | 3/4 | 14.7 | 0.0382 | 0.6 | 0.197 | 0.42/2.13 | in L |
| 1/1 | 2/8 | 35.7 | 0.047 | 0.6 | 0.147 | 0.42/2.86 | in L |

### fs, 0.9 V, -40 C

| M1 W/L | M2 W/L | MRN boundary L | MRN W/L over M2 W/L | published | MRP boundary W/L | MRP boundary size | search |
|---|---|---|---|---|---|---|---|
| 0.5/0.5 | 1/2 | 5.4 | 0.155 | 0.6 | 0.0611 | 0.42/6.87 | in L |
| 0.5/0.5 | 2.5/3 | 3.46 | 0.146 | 0.6 | 0.0696 | 0.42/6.04 | in L |
| 0.5/0.5 | 1/4 | 11.4 | 0.148 | 0.6 | 0.0519 | 0.42/8.09 | in L |
| 0.5/0.5 | 2/4 (today's stage) | 5.88 | 0.143 | 0.6 | 0.0631 | 0.42/6.65 | in L |
| 0.5/0.5 | 3/4 | 3.85 | 0.145 | 0.6 | 0.0696 | 0.42/6.04 | in L |
| 0.5/0.5 | 4/4 | 2.86 | 0.147 | 0.6 | 0.0767 | 0.42/5.48 | in L |
| 0.5/0.5 | 2/8 | 11.6 | 0.145 | 0.6 | 0.0554 | 0.42/7.58 | in L |
| 1/1 | 1/2 | 4.56 | 0.184 | 0.6 | 0.0591 | 0.42/7.1 | in L |
| 1/1 | 2.5/3 | 2.98 | 0.169 | 0.6 | 0.0674 | 0.42/6.24 | in L |
| 1/1 | 1/4 | 9.79 | 0.172 | 0.6 | 0.0519 | 0.42/8.09 | in L |
| 1/1 | 2/4 | 4.97 | 0.169 | 0.6 | 0.0611 | 0.42/6.87 | in L |
| 1/1 | 3/4 | 3.32 | 0.169 | 0.6 | 0.0696 | 0.42/6.04 | in L |
| 1/1 | 2/8 | 10 | 0.168 | 0.6 | 0.0536 | 0.42/7.83 | in L |

## Today's stage

The MRN margin is the stage's own W/L over the boundary W/L at the same W, and the MRP margin the stage's own W/L over the boundary W/L under the period rule. From `cedryn resetmap --workers 5`:

| corner | MRN boundary ratio | MRN margin | own ratio over 0.6 | MRP boundary W/L | MRP margin |
|---|---|---|---|---|---|
| ss | 0.0788 | 30.5 | 4 | 0.147 | 2.14 |
| sf | 0.0391 | 61.3 | 4 | 0.184 | 1.71 |
| fs | 0.143 | 16.8 | 4 | 0.0631 | 4.99 |

The least MRN margin is 16.8, at fs, and the least MRP margin is 1.71, at sf.

![MRN boundary ratio and MRP boundary W/L against the main size](reset_map.png)

The plot (doc/reset_map.png) is drawn from design/reset_map.tcl by `python3 tools/plot_reset_map.py`.

## Against runs R2-1a and R2-1e

Runs R2-1a and R2-1e of the design review (doc/design_review.rst) shrank a reset NMOS of W = 0.42 um with M2 at 1/2 um, in the stage of that time, whose M1 was 1/1 um. At ss it cleared at L = 8.5 um and hung from 9 um, at fs it hung at 9 um and cleared at 4 um, and at sf it cleared at 9 um and hung only at 20 um. The map runs those sizes as two extra points, one with M1 at 1/1 um as in R2-1 and one with today's M1. The boundary is the longest passing L, and the shortest failing L of the search stands beside it. A point agrees with R2-1 when its boundary is at or above R2-1's clearing L and its shortest failing L is at or below R2-1's hanging L. From `cedryn resetmap --workers 5`:

| corner | M1 W/L | MRN boundary L | shortest failing L | MRN W/L over M2 W/L | R2-1 | agrees |
|---|---|---|---|---|---|---|
| ss | 1/1 | 9.38 | 9.59 | 0.0895 | clears at 8.5, hangs at 9 | no |
| ss | 0.5/0.5 | 10 | 10.2 | 0.084 | clears at 8.5, hangs at 9 | no |
| sf | 1/1 | 19.7 | 20.1 | 0.0426 | clears at 9, hangs at 20 | no |
| sf | 0.5/0.5 | 19.7 | 20.1 | 0.0426 | clears at 9, hangs at 20 | no |
| fs | 1/1 | 4.56 | 4.66 | 0.184 | clears at 4, hangs at 9 | yes |
| fs | 0.5/0.5 | 5.4 | 5.52 | 0.155 | clears at 4, hangs at 9 | yes |

## Ring check

The check runs whole rings at Ictrl,max with today's main size, just inside and just outside each boundary. For MRN, the schematic ring (cells/thyristor_ring.spice) through the bench mirror of benches/ring.sp has MRN of half A at 0.8 and 1.25 times its boundary L, in every stage, and is expected to run inside and to stop outside. For MRP, the drawn ring of the map has MRP's W/L at the boundary's divided by 0.8 (inside) and by 1.25 (outside), in the map's own mode and in both halves of every stage. It is expected to stay within 2 % of its reference inside and to leave that band outside. The table is from `cedryn resetmap --check --workers 5`, 282 s of wall time and 1044.3 s of ngspice transient analysis time.

| corner | case | reset device | period (ns) | reference (ns) | result |
|---|---|---|---|---|---|
| ss | nominal | netlist sizes | 536.2 | - | valid ring, as expected |
| ss | mrn inside | MRN L 8.53 um | 555.9 | - | valid ring, as expected |
| ss | mrn outside | MRN L 13.3 um | none | - | ring stopped, as expected (dead: 1 rising edges of stage 1 after release, 7 needed) |
| ss | mrp inside | MRP 0.42/2.29 um | 688.6 | 686.8 | +0.25 % against the reference, within the band, as expected |
| ss | mrp outside | MRP 0.42/3.57 um | 488.5 | 689.3 | -29.14 % against the reference, outside the band, as expected |
| sf | nominal | netlist sizes | 502.7 | - | valid ring, as expected |
| sf | mrn inside | MRN L 17.2 um | 576.1 | - | valid ring, as expected |
| sf | mrn outside | MRN L 26.8 um | none | - | ring stopped, as expected (dead: 1 rising edges of stage 1 after release, 7 needed) |
| sf | mrp inside | MRP 0.42/1.82 um | 662.4 | 661.4 | +0.16 % against the reference, within the band, as expected |
| sf | mrp outside | MRP 0.42/2.85 um | 454.2 | 663 | -31.50 % against the reference, outside the band, as expected |
| fs | nominal | netlist sizes | 414.2 | - | valid ring, as expected |
| fs | mrn inside | MRN L 4.71 um | 425.9 | - | valid ring, as expected |
| fs | mrn outside | MRN L 7.35 um | none | - | ring stopped, as expected (dead: 1 rising edges of stage 1 after release, 7 needed) |
| fs | mrp inside | MRP 0.42/5.32 um | 541.3 | 535.5 | +1.09 % against the reference, within the band, as expected |
| fs | mrp outside | MRP 0.42/8.32 um | 393.2 | 550.1 | -28.52 % against the reference, outside the band, as expected |

This note is written by `cedryn resetmap --note` from design/reset_map.tcl and design/reset_check.tcl, so it changes only with them.
