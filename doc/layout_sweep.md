## Layout sweep

Every size that `cedryn size` may choose must be one that the layout scripts can draw. The stage is placed in three groups (half A, half B and the latch), each an n row under a p row, with a channel of met1 tracks between the rows and met2 stubs from the device terminals to the tracks. Where a p-side stub and an n-side stub of two nets lie closer than a pitch (0.5 um), the p-side net must take the higher track. The ring continues IN, INB, OUT and OUTB of stage 1 on their own levels beside the output buffer.

### What stopped the scripts

On main at 9d243a0, 2040 of the 3840 candidates of the grid could not be placed in dry mode, 504 in the ring and 1536 in the stage's channel.

- M2 at L = 2 um (1/2 um) and MCS at 3/5 um with M2 at 2.5/3 um stopped the ring (`levels: OUTB and o4 share a level`). The stage's channel put OUTB on the track of INB, which is legal inside the stage because their spans lie apart. Beside stage 1, however, both run the whole width of the buffer's channel.
- MRP at 0.42/3 and 0.42/4 um, MCS at 2/3 um and the latch NMOS at 0.42/0.5 um stopped the stage's channel (`vertical constraints form a cycle`). Each changes the width of one row of a group and not of the other, so the stubs of the two rows move against each other. At MRP 0.42/3 um, for example, IN had to lie above q_a, q_a above rn_a, and rn_a above IN in half A.
- The NOR3 PMOS at 2/0.35 um already drew and signed off on main at 9d243a0 (449.49 um2). The cycle recorded for it in the stage datasheet (Sizing, Supply sensitivity) came from an earlier layout, with other latch sizes.

### What was changed

- IN, INB, OUT and OUTB never share a track of the stage's channel. Where they did, the stage grows by one track (0.5 um of height).
- The p row of each group slides along its n row, in steps of 0.05 um, to the first offset whose stubs leave the group's channel free of cycles. The offsets inside the narrower row's slack are tried first, so a group widens only when none of them will do. In the grid the offsets run from 0 to 0.80 um, and 128 candidates widen each half: by 0.5 um with MRP 0.42/4, M1 1/1, MCS 2/4 and M2 at L = 4 um, and by 0.1 um with MRP 0.42/4, M1 0.5/0.5, MCS 2/4 and M2 2.5/3.
- Sliding rows showed two faults, both mended. The n-wells of two neighbouring p rows can come closer than nwell.2a, so one well now spans the gap. Two stubs of one net can land on one track closer than via.2 allows, so they now share one cut area, which Magic fills with legal cuts.

Today's stage draws exactly as before. Its GDS and the ring's are identical to those of main at 9d243a0 (strmxor), and its area is 449.49 um2 in dry mode and after sign-off.

### How it was run

Each candidate of tests/cases/layout_sweep.tcl ran on its own copy of the branch, in a folder outside the repository, two at a time:

    git archive COMMIT | tar -x -C FOLDER
    cd FOLDER
    tclsh tools/resize_stage.tcl CANDIDATE
    make views
    signoff run signoff/thyristor_ring.toml --only drc,lvs,pex -j 2

tools/resize_stage.tcl rewrites only the w= and l= values of the named instances and prints the stage's area from `cedryn::area::stage` (dry mode). The signed-off area is thyristor_stage.area_um2 from the run's figures line. Sizes are W/L in um, and "today" is the stage of cells/thyristor_stage.spice. The latch is given as NOR PMOS + NOR NMOS, for all five of each.

| candidate | sizes | DRC | LVS | extraction | signed-off area (um2) | dry-mode area (um2) | commit |
|---|---|---|---|---|---|---|---|
| min | M2 1/2, M1 0.5/0.5, CL 2, MRP 0.42/2, MRN 0.42/0.35, MCS 2/4, latch 1/0.35 + 0.42/0.35 | PASS, 2 of 2 | PASS, 2 of 2 | PASS, 2 of 2 | 377.83 | 377.83 | 27fc772 |
| max | M2 2/8, M1 1/1, CL 5, MRP 1/2, MRN 0.5/0.35, MCS 3/5, latch 2/0.35 + 0.42/0.35 | PASS, 2 of 2 | PASS, 2 of 2 | PASS, 2 of 2 | 514.47 | 514.47 | 27fc772 |
| m2_1x2 | today, M2 1/2 | PASS, 2 of 2 | PASS, 2 of 2 | PASS, 2 of 2 | 395.74 | 395.74 | 27fc772 |
| latch_2x035 | today, latch 2/0.35 + 0.42/0.35 | PASS, 2 of 2 | PASS, 2 of 2 | PASS, 2 of 2 | 449.49 | 449.49 | 27fc772 |
| mcs_3x5_m2_2p5x3 | today, MCS 3/5, M2 2.5/3 | PASS, 2 of 2 | PASS, 2 of 2 | PASS, 2 of 2 | 493.49 | 493.49 | 27fc772 |
| mrp_042x4_latch_n_042x05 | today, MRP 0.42/4, latch 1.5/0.35 + 0.42/0.5 | PASS, 2 of 2 | PASS, 2 of 2 | PASS, 2 of 2 | 416.45 | 416.45 | 27fc772 |
| mrp_1x2_m1_1x1_cl5 | today, MRP 1/2, M1 1/1, CL 5 | PASS, 2 of 2 | PASS, 2 of 2 | PASS, 2 of 2 | 443.62 | 443.62 | 27fc772 |
| m2_3x4_cl2_mrn_042 | today, M2 3/4, CL 2, MRN 0.42/0.35 | PASS, 2 of 2 | PASS, 2 of 2 | PASS, 2 of 2 | 485.32 | 485.32 | 27fc772 |
| m2_2x8_mcs_3x5_latch_2x035 | today, M2 2/8, MCS 3/5, latch 2/0.35 + 0.42/0.35 | PASS, 2 of 2 | PASS, 2 of 2 | PASS, 2 of 2 | 514.47 | 514.47 | 27fc772 |

Each check covers both cells, the stage and the ring. The dry-mode area equals the signed-off area to the hundredth of a um2 for all nine, and tests/layout_grid.test holds them against each other.

The nine ran first at 5efccf3 with the same results. Beyond them, the same steps ran at 5efccf3, whose placement and drawing are those of 27fc772, with the w= and l= values of each candidate written in the same way. They covered one candidate of each set of row offsets and n-well spans that the grid produces (17), 30 candidates that hold every pair of values of two roles, and a random sample of 150 further candidates. All 197 passed DRC, LVS and extraction, with the dry-mode area equal to the signed-off area.

### Limits

- tests/layout_grid.test places all 3840 candidates in dry mode, stage and ring, in about 20 s. Magic and `signoff` ran on the candidates above only.
- Off the grid, a sink (MCS) shorter than about 1.07 um brings its gate stub within a pitch of the load capacitor's riser, and the stage can't be placed. A stage without CL can't be placed either.
