# Written by cedryn fit ss from cells/thyristor_stage.spice; run it again after any resize.
set fit {
    corner ss
    process ss
    vdd 0.9
    temp -40
    res high
    cap high
    sizes {
        XM1A {w 0.5 l 0.5}
        XM2A {w 2 l 4}
        XMRPA {w 0.42 l 2}
        XMRNA {w 0.5 l 0.35}
        XMENA {w 0.42 l 0.35}
        XMCSA {w 2 l 4}
        XINVNA {w 0.42 l 0.35}
        XINVPA {w 0.42 l 1}
        XCLA {w 3.7 l 3.7}
        XM1B {w 0.5 l 0.5}
        XM2B {w 2 l 4}
        XMRPB {w 0.42 l 2}
        XMRNB {w 0.5 l 0.35}
        XMENB {w 0.42 l 0.35}
        XMCSB {w 2 l 4}
        XINVNB {w 0.42 l 0.35}
        XINVPB {w 0.42 l 1}
        XCLB {w 3.7 l 3.7}
        XNOR3P1 {w 1.5 l 0.35}
        XNOR3P2 {w 1.5 l 0.35}
        XNOR3P3 {w 1.5 l 0.35}
        XNOR3N1 {w 0.42 l 0.35}
        XNOR3N2 {w 0.42 l 0.35}
        XNOR3N3 {w 0.42 l 0.35}
        XNOR2P1 {w 1.5 l 0.35}
        XNOR2P2 {w 1.5 l 0.35}
        XNOR2N1 {w 0.42 l 0.35}
        XNOR2N2 {w 0.42 l 0.35}
    }
    vth_p {
        current {1e-09 1.58489e-09 2.51189e-09 3.98107e-09 6.30957e-09 1e-08 1.58489e-08 2.51189e-08 3.98107e-08 6.30957e-08 1e-07 1.58489e-07 2.51189e-07 3.98107e-07 6.30957e-07 1e-06 1.58489e-06 2.51189e-06 3.98107e-06 6.30957e-06 1e-05}
        vgs {0.48539 0.504995 0.525334 0.546242 0.567545 0.589131 0.611017 0.633374 0.656534 0.680992 0.707414 0.736653 0.769783 0.808119 0.85323 0.906926 0.971293 1.04891 1.1436 1.26294 1.42595}
    }
    vth_n {
        current {1e-09 1.58489e-09 2.51189e-09 3.98107e-09 6.30957e-09 1e-08 1.58489e-08 2.51189e-08 3.98107e-08 6.30957e-08 1e-07 1.58489e-07 2.51189e-07 3.98107e-07 6.30957e-07 1e-06 1.58489e-06 2.51189e-06 3.98107e-06 6.30957e-06 1e-05}
        vgs {0.400783 0.413722 0.426929 0.440464 0.454396 0.4688 0.48375 0.499317 0.515553 0.532491 0.550157 0.568598 0.587934 0.608411 0.630457 0.654738 0.682243 0.714399 0.753245 0.801671 0.863754}
    }
    kp_p 2.77774e-05
    kvt_p 0.636614
    kp_n 0.000223884
    kvt_n 0.557087
    cg2 {
        total 5.18426e-14
        parts {gate_m2 1.66681e-14 drain_m1 1.65743e-16 drain_mrp 1.00015e-16 drain_men 2.03265e-16 load 3.47055e-14}
    }
    cg1 {
        total 4.31382e-15
        parts {gate_m1 7.33023e-16 drain_m2 3.96498e-16 drain_mrn 1.87565e-16 gate_nor 2.99673e-15}
    }
    off {mrp 1.09334e-14 m1 1.11482e-14 men 1.1071e-14 mcs 1.16053e-14 m2 1.10164e-14 mrn 1.10918e-14}
    ileak_qb -2.10752e-14
    ileak_q 1.10164e-14
    qin {0.9 1.55632e-16 1.2 8.18077e-16}
    qin_vdd_slope 2.20815e-15
    latch {rise 1.70096e-09 fall 7.46729e-10}
    runs {6 ngspice runs: four dc sweeps of M1 and M2 in one, one operating point of the off currents and leakage, 21 ac points of QB and Q in one, 2 transients of half A and one of the latch}
}
