# Written by cedryn fit ff from cells/thyristor_stage.spice; run it again after any resize.
set fit {
    corner ff
    process ff
    vdd 1.2
    temp 85
    res low
    cap low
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
        vgs {0.0351486 0.0589189 0.0833098 0.108352 0.134088 0.16061 0.188095 0.216848 0.247324 0.280158 0.3162 0.35655 0.402609 0.456087 0.518977 0.593461 0.68183 0.786646 0.911603 1.06414 1.26014}
    }
    vth_n {
        current {1e-09 1.58489e-09 2.51189e-09 3.98107e-09 6.30957e-09 1e-08 1.58489e-08 2.51189e-08 3.98107e-08 6.30957e-08 1e-07 1.58489e-07 2.51189e-07 3.98107e-07 6.30957e-07 1e-06 1.58489e-06 2.51189e-06 3.98107e-06 6.30957e-06 1e-05}
        vgs {0.171441 0.190764 0.210256 0.229952 0.249893 0.270128 0.290702 0.311667 0.333068 0.354953 0.377383 0.400459 0.42436 0.449397 0.476058 0.505078 0.537525 0.57495 0.619615 0.674813 0.745257}
    }
    kp_p 3.09718e-05
    kvt_p 0.408182
    kp_n 0.000117311
    kvt_n 0.280287
    cg2 {
        total 5.03798e-14
        parts {gate_m2 2.46825e-14 drain_m1 1.51431e-16 drain_mrp 1.13325e-16 drain_men 3.34499e-16 load 2.5098e-14}
    }
    cg1 {
        total 6.41435e-15
        parts {gate_m1 1.03715e-15 drain_m2 3.27262e-16 drain_mrn 1.74586e-16 gate_nor 4.87536e-15}
    }
    off {mrp 5.84687e-10 m1 1.81446e-11 men 1.97842e-11 mcs 1.30855e-11 m2 5.27814e-10 mrn 2.05927e-11}
    ileak_qb 4.85676e-10
    ileak_q 5.27814e-10
    qin {0.9 1.32569e-15 1.2 2.25601e-15}
    qin_vdd_slope 3.10104e-15
    latch {rise 8.31167e-10 fall 4.76162e-10}
    runs {6 ngspice runs: four dc sweeps of M1 and M2 in one, one operating point of the off currents and leakage, 21 ac points of QB and Q in one, 2 transients of half A and one of the latch}
}
