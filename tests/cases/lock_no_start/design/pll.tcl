set pll {
    start_volts 0.4523
    filter_parts {r {model sky130_fd_pr__res_xhigh_po_0p35 l 76.56 ohm 564492} c1 {model sky130_fd_pr__cap_mim_m3_1 side 20 units 573 farad 4.64606e-10} c2 {model sky130_fd_pr__cap_mim_m3_1 side 20 units 20 farad 1.62166e-11}}
}
