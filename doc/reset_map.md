# Reset map

The reset map gives, for a range of main-device sizes, the smallest reset devices of the stage that still reset a half at 0.9 V and -40 C in the ss, sf and fs corners. It is a pre-layout tool. Every point runs on a copy of the schematic stage (cells/thyristor_stage.spice) in which only the named devices are resized, so wiring is left out and the extracted stage may differ. The sign-off figures of the reset are those of the reset bench in the datasheet (Reset margin).

## How the map is made

A point runs one stage with its sinks at Ictrl,max (1 uA) through the bench mirror and the 2/4 um bias diode, as the reset bench does (benches/reset.sp). IN rises, half A fires and latches, and IN then falls. The point passes when Q has fallen to 10 % and QB has risen to 90 % of VDD within 320 ns of the falling edge, which is half a ring period at Ictrl,max taken as four stage delays of 80 ns (the ring's ss delay at 1 uA is 76.6 ns).

The main PMOS M2 takes each width of the table at the netlist's L, and M1 keeps its netlist size (0.5/0.5 um). For each main size one reset device at a time is lengthened at its netlist W (MRN 0.5 um, MRP 0.42 um) by 8 bisection steps on log L, between the device's own L and 80 um, or down to the kit's shortest L when the own size fails. A device longer than 20 um is a series stack of equal parts, because the kit's models end there. The boundary is the longest passing L, so the least passing W/L.

The two devices fail in different ways (DR11). Below the MRN boundary the half hangs with Q between the rails and the ring stops, so that boundary is given as the ratio of MRN W/L to M2 W/L. The published ratio of 0.6 (Properties and Design of CMOS Thyristor Delay Elements, Section IV.D) stands beside it for comparison and is never a pass mark. MRP only recharges QB once MRN has broken the loop. Below its boundary QB is short of 90 % at the end of the half period, and the ring runs fast instead of stopping, so that boundary is a least MRP W/L.

The map made 300 trials in 68 s of wall time and 86.5 s of ngspice transient analysis time, on 3 workers with one thread each. The searches run in parallel, and each search runs its steps in turn.

## Boundaries

The row of today's stage is marked. Its own MRN ratio is 2.86 (MRN 0.5/0.35 um against M2 2/4 um). Lengths are in um. The tables are from `cedryn resetmap --workers 3`.

### ss, 0.9 V, -40 C

| M2 W/L | MRN boundary L | MRN W/L over M2 W/L | published | MRP boundary L | MRP W/L |
|---|---|---|---|---|---|
| 1/4 | 23.4 | 0.0856 | 0.6 | 5.73 | 0.0733 |
| 2/4 (today's stage) | 12.4 | 0.0809 | 0.6 | 4.61 | 0.091 |
| 3/4 | 8.44 | 0.079 | 0.6 | 3.88 | 0.108 |
| 4/4 | 6.27 | 0.0797 | 0.6 | 3.41 | 0.123 |

### sf, 0.9 V, -40 C

| M2 W/L | MRN boundary L | MRN W/L over M2 W/L | published | MRP boundary L | MRP W/L |
|---|---|---|---|---|---|
| 1/4 | 38.9 | 0.0514 | 0.6 | 4.48 | 0.0937 |
| 2/4 (today's stage) | 24.4 | 0.041 | 0.6 | 3.61 | 0.116 |
| 3/4 | 17 | 0.0392 | 0.6 | 3.08 | 0.136 |
| 4/4 | 12.9 | 0.0388 | 0.6 | 2.71 | 0.155 |

### fs, 0.9 V, -40 C

| M2 W/L | MRN boundary L | MRN W/L over M2 W/L | published | MRP boundary L | MRP W/L |
|---|---|---|---|---|---|
| 1/4 | 12.4 | 0.162 | 0.6 | 15.7 | 0.0267 |
| 2/4 (today's stage) | 6.4 | 0.156 | 0.6 | 12.5 | 0.0337 |
| 3/4 | 4.19 | 0.159 | 0.6 | 10.3 | 0.0406 |
| 4/4 | 3.11 | 0.161 | 0.6 | 8.95 | 0.0469 |

## Today's stage

The margin is the stage's own W/L over the boundary W/L at the same W. From `cedryn resetmap --workers 3`:

| corner | MRN boundary ratio | MRN margin | own ratio over 0.6 | MRP boundary W/L | MRP margin |
|---|---|---|---|---|---|
| ss | 0.0809 | 35.3 | 4.76 | 0.091 | 2.31 |
| sf | 0.041 | 69.7 | 4.76 | 0.116 | 1.81 |
| fs | 0.156 | 18.3 | 4.76 | 0.0337 | 6.23 |

The least MRN margin is 18.3, at fs, and the least MRP margin is 1.81, at sf.

![MRN boundary ratio and MRP boundary W/L against the main size](reset_map.png)

The plot (doc/reset_map.png) is drawn from design/reset_map.tcl by `python3 tools/plot_reset_map.py`.

## Against runs R2-1a and R2-1e

Runs R2-1a and R2-1e of the design review (doc/design_review.rst) shrank a reset NMOS of W = 0.42 um with M2 at 1/2 um, in the stage of that time, whose M1 was 1/1 um. At ss it cleared at L = 8.5 um and hung from 9 um, at fs it hung at 9 um and cleared at 4 um, and at sf it cleared at 9 um and hung only at 20 um. The map runs those sizes as two extra points, one with M1 at 1/1 um as in R2-1 and one with today's M1. The boundary is the longest passing L, and the shortest failing L of the search stands beside it. A point agrees with R2-1 when its boundary is at or above R2-1's clearing L and its shortest failing L is at or below R2-1's hanging L. From `cedryn resetmap --workers 3`:

| corner | M1 W/L | MRN boundary L | shortest failing L | MRN W/L over M2 W/L | R2-1 | agrees |
|---|---|---|---|---|---|---|
| ss | 1/1 | 8.81 | 8.99 | 0.0954 | clears at 8.5, hangs at 9 | yes |
| ss | 0.5/0.5 | 9.19 | 9.38 | 0.0914 | clears at 8.5, hangs at 9 | no |
| sf | 1/1 | 18.9 | 19.3 | 0.0444 | clears at 9, hangs at 20 | yes |
| sf | 0.5/0.5 | 19.3 | 19.7 | 0.0435 | clears at 9, hangs at 20 | yes |
| fs | 1/1 | 4.1 | 4.19 | 0.205 | clears at 4, hangs at 9 | yes |
| fs | 0.5/0.5 | 4.76 | 4.86 | 0.177 | clears at 4, hangs at 9 | yes |

## Ring check

The second simulation runs the whole schematic ring (cells/thyristor_ring.spice) at Ictrl,max through the bench mirror of benches/ring.sp, with today's main size. A private copy of the stage has the reset device of half A at 0.8 and 1.25 times its boundary L, in every stage, and the other devices at their netlist sizes. The period and validity are those of the ring benches. The run of MRP is expected about nominal (within 5 %) just inside its boundary and shorter just outside it. The table is from `cedryn resetmap --check --workers 3`, 145 s of wall time and 254.6 s of ngspice transient analysis time.

| corner | case | reset device | period (ns) | fronts | result |
|---|---|---|---|---|---|
| ss | nominal | netlist sizes | 424 | 1 | valid ring, as expected |
| ss | mrn inside | MRN L 9.89 um | 444.4 | 1 | valid ring, as expected |
| ss | mrn outside | MRN L 15.5 um | none | 0 | ring stopped, as expected (dead: 1 rising edges of stage 1 after release, 7 needed) |
| ss | mrp inside | MRP L 3.69 um | 359.9 | 1 | -15.1 % against nominal, off nominal |
| ss | mrp outside | MRP L 5.77 um | 144.1 | 1 | -66.0 % against nominal, shorter, as expected |
| sf | nominal | netlist sizes | 394 | 1 | valid ring, as expected |
| sf | mrn inside | MRN L 19.5 um | 543 | 1 | valid ring, as expected |
| sf | mrn outside | MRN L 30.5 um | none | 0 | ring stopped, as expected (dead: 1 rising edges of stage 1 after release, 7 needed) |
| sf | mrp inside | MRP L 2.89 um | 247.2 | 1 | -37.3 % against nominal, off nominal |
| sf | mrp outside | MRP L 4.51 um | 116.8 | 1 | -70.4 % against nominal, shorter, as expected |
| fs | nominal | netlist sizes | 332.6 | 1 | valid ring, as expected |
| fs | mrn inside | MRN L 5.12 um | 343 | 1 | valid ring, as expected |
| fs | mrn outside | MRN L 8.01 um | none | 0 | ring stopped, as expected (dead: 1 rising edges of stage 1 after release, 7 needed) |
| fs | mrp inside | MRP L 9.97 um | 253.5 | 1 | -23.8 % against nominal, off nominal |
| fs | mrp outside | MRP L 15.6 um | 204 | 1 | -38.7 % against nominal, shorter, as expected |

MRP just inside its boundary already shortened the period at ss, sf, fs. The map's budget is 320 ns, half a period of the extracted ring at ss, while the schematic ring's half period at Ictrl,max is 166 to 212 ns here, and the delay follows how far QB has recovered at the next edge, not only whether it passed 90 %. The MRP boundary is therefore no bound on the period of the schematic ring.

This note is written by `cedryn resetmap --note` from design/reset_map.tcl and design/reset_check.tcl, so it changes only with them.
