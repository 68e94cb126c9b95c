# Written by cedryn resetmap from cells/thyristor_stage.spice, MRN on the schematic stage and MRP on the drawn ring; run it again after any resize.
set reset_map {
    netlist cells/thyristor_stage.spice
    points {ss {main_2 {mrn {kind found
}
