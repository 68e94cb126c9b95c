# Cedryn

Cedryn sizes CMOS thyristor delay stages on SKY130 and proves them on a four-stage thyristor ring VCO for a low-rate charge-pump PLL at 1.0 V. The stage and the ring are hand-written SPICE in cells/, drawn by Magic Tcl scripts in layout/ from the kit's device generators, and simulated by ngspice decks in benches/.

## Set-up

    make         # every view from source, then the stage and ring benches at tt on the schematic
    make test    # the tcltest suite, then signoff run signoff/thyristor_ring.toml

Each step writes its output to build/logs/ and prints one line with ok or FAILED. `make` also prints the bench figures, and `make test` the whole output of the suite and of signoff. A failed layout step prints the last 40 lines of its log. Either command exits with an error when a step fails.

    bin/cedryn fit tt                   # device data at one corner of the locked table, into design/fit/tt.tcl
    bin/cedryn fit tt@85                # the same with the corner's temperature moved to 85 C, into design/fit/tt@85.tcl
    bin/cedryn fit --devices tt         # unit-device tables of the lvt nfet and pfet over a grid of W and L, into design/fit/devices/tt.tcl
    bin/cedryn predict tt 8e-9 1e-6     # stage delay at those control currents, split into t_lin, t_sat and the tail after Q crosses mid-rail
    bin/cedryn predict --tempco tt 3e-7 # the same at -40, 0, 27, 60 and 85 C from the tt fits, and the largest slope in ppm/C
    bin/cedryn rows                     # every row predicted at every corner for the netlist's sizes, with its margins to the limit and the design target
    bin/cedryn rows --sizes FILE        # the same for a sizes file, a Tcl dict sizes of every instance to {w W l L}
    bin/cedryn resetmap                 # least reset devices at ss, sf and fs against the main size (MRP by the ring's period), into design/reset_map.tcl and doc/reset_map.md
    bin/cedryn resetmap --check         # the whole ring just inside and just outside each boundary, into design/reset_check.tcl
    bin/cedryn size                     # the least-area stage of the sizing grid that meets every design target, into design/size.tcl and doc/sizing.md
    bin/cedryn size --objective current --apply   # the same for the ring current at ff (or tempco), written into cells/thyristor_stage.spice
    bin/cedryn pll                      # Icp, R, C1, C2 and their kit parts, the margin and a lock estimate from the vco, pump and vtoi benches' last signoff sim runs, and R2-2 from the offset bench's samples at ff, into design/pll.tcl
    tclsh tools/fault_patch.tcl         # tests/faults/reset_undersized.patch for the netlist's stage, from the reset map
    python3 tools/plot_reset_map.py     # doc/reset_map.png from design/reset_map.tcl
    tclsh tools/resize_stage.tcl NAME   # the stage netlist of this copy resized to a candidate of tests/cases/layout_sweep.tcl

The fits in design/fit are committed with the code that writes them. After any resize in cells/thyristor_stage.spice, or of the bias diode in cells/thyristor_ring.spice, run `bin/cedryn fit` again at all five corners and at tt@-40, tt@0, tt@60 and tt@85, or the suite fails. A corner can be moved to any temperature other than its own (tt@27 is refused in favour of tt), and `cedryn predict` reads the moved fit by the same name. The device tables in design/fit/devices hold the kit's lvt devices alone at W of 0.42, 0.63, 1 and 2 um and L from 0.35 to 8 um, the MIM capacitor's capacitance per area and per perimeter, and the resistance of sky130_fd_pr__res_xhigh_po_0p35 as a fixed part and a part per um of length, so they depend on no size of the stage and are written again only after a change of kit or of the grid, at the same nine corners. `cedryn::devices::nodes` assembles the node capacitances of any set of sizes from them. The ngspice runs of a fit go to build/cedryn/fit/CORNER/, those of the device tables to build/cedryn/devices/CORNER/, and those of the reset map to build/cedryn/resetmap/. The map runs on three workers unless `--workers N` says otherwise, one ngspice thread each. Its MRP searches run the whole ring, so the map of 13 main sizes takes about 12000 s of ngspice time (54 minutes on four workers) and the check about 360 s. The plot needs python3-matplotlib and python3-tk (`apt-get install python3-matplotlib python3-tk`) and the system's python3.

The package cedryn::area gives the stage's area for any sizes without Magic. `cedryn::area::stage CELLS` takes the dictionary that `netlist::read` returns, with any w and l changed (`cedryn::area::resize CELLS {XM2A {3 8}}` does that), and `cedryn::area::stage_file PATH` reads a netlist. Both run the placement of layout/stage_plan.tcl and layout/ring_plan.tcl in plain tclsh and return the stage's width, height and area over all GDS layers. Sizes that the layout scripts can't draw, in the stage or in the ring, fail with the scripts' own error and the sizes of every device. Every candidate of the sizing grid places (tests/layout_grid.test), and the layout sweep of doc/sizing.md holds nine of them drawn and signed off on copies of the repository.

`cedryn rows` judges a set of sizes as the netlist's fits moved by the differences that the device tables give, and reads the MRN and MRP margins from design/reset_map.tcl, so a main size that the map does not cover is refused. The ring current is predicted from the charge that `cedryn fit` measures on a chain of three drawn stages at 1 MHz, with its fight term (DR18) scaled to the candidate's devices, and the share of the fight is printed below the rows. doc/sizing.md holds its accuracy against the signed-off figures of today's stage.

The package cedryn::ring holds the ring's runs and their measurement. It sets the run lengths, writes each run's deck from a template in benches/, and finds the edges, period, delay and validity of a run and the verdict of a yield run. The ring benches, the MRP searches of the reset map and its ring check run and judge a ring through it, and `cedryn rows` reads the control range, the 1 MHz period and the supplies of the supply row from it.

The lock bench (benches/lock.tcl with the deck benches/lock.sp) closes the PLL around the extracted ring at tt: the reference, the PFD, the charge pump, the filter as the kit parts that `cedryn pll` gives in design/pll.tcl, the V-to-I and an XSPICE divide-by-32. It first finds the divider's first edge after release, puts the first reference edge on it, and then runs until five reference periods after lock or 40 periods at most. It prints lock.lock_time_us, and fails with no figure on a dead ring, a loop that has not locked, or a start that is not 5 % below the target. A run takes about 20 CPU minutes (doc/budget.md, Lock bench).

The project needs the SKY130A kit under PDK_ROOT, Magic, Netgen, KLayout, ngspice, Tcl 8.6 and `signoff`, the sign-off command installed on the machine. `signoff` judges every view and bench against the locked specification in signoff/thyristor_ring.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in signoff/pending, which lists every figure not met and every part of the specification not built yet.

## Layout

| path | contents |
|---|---|
| bin/ | cedryn, the command-line entry of the sizing tool |
| cedryn/ | the Tcl package behind it: spice.tcl (corner table, model header, ngspice runs, device roles), one file per command, ring.tcl (the ring's runs and their measurement) and area.tcl (the stage's area without Magic) |
| design/ | results the commands write, such as design/fit/CORNER.tcl from `cedryn fit CORNER` |
| cells/ | thyristor_stage.spice and thyristor_ring.spice, the hand-written netlists that hold every size |
| layout/ | Magic Tcl scripts, which read the sizes from cells/ and write build/gds/; the placement of the stage and the ring is in stage_plan.tcl and ring_plan.tcl, which also run in plain tclsh and then only record shapes |
| benches/ | ngspice decks that signoff runs on the extracted netlists, ring.tcl, which drives the ring benches and prints their figures, reset.tcl, which searches the reset boundary of the stage, and lock.tcl, which runs the PLL around the ring |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tcltest files; own inputs in tests/cases, output of earlier runs in tests/fixtures, planted faults in tests/faults |
| tools/ | step, which runs one make step with its output in build/logs/, plot_reset_map.py, which draws doc/reset_map.png, and resize_stage.tcl, which rewrites the w and l values of the stage netlist for the layout sweep |
| doc/ | sizing.md (the accuracy of `cedryn rows`), datasheet.md, design_review.rst, budget.md (the CPU cost of a ring period) and reset_map.md |
