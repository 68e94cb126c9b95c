# Written by cedryn fit tt from cells/thyristor_stage.spice; run it again after any resize.
set fit {
    corner tt
    process tt
    vdd 1.0
    temp 27
    res nom
    cap nom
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
    bias {
        device XBIAS
        net ictrl
        w 2
        l 4
    }
    vth_p {
        current {1e-09 1.58489e-09 2.51189e-09 3.98107e-09 6.30957e-09 1e-08 1.58489e-08 2.51189e-08 3.98107e-08 6.30957e-08 1e-07 1.58489e-07 2.51189e-07 3.98107e-07 6.30957e-07 1e-06 1.58489e-06 2.51189e-06 3.98107e-06 6.30957e-06 1e-05}
        vgs {0.247678 0.269039 0.291144 0.313992 0.337571 0.361891 0.387034 0.413205 0.440755 0.470216 0.502322 0.538038 0.5786 0.625525 0.680604 0.745867 0.823579 0.916505 1.02893 1.1696 1.35771}
    }
    vth_n {
        current {1e-09 1.58489e-09 2.51189e-09 3.98107e-09 6.30957e-09 1e-08 1.58489e-08 2.51189e-08 3.98107e-08 6.30957e-08 1e-07 1.58489e-07 2.51189e-07 3.98107e-07 6.30957e-07 1e-06 1.58489e-06 2.51189e-06 3.98107e-06 6.30957e-06 1e-05}
        vgs {0.282184 0.298412 0.314831 0.33148 0.34841 0.365674 0.383329 0.401435 0.420049 0.439233 0.459059 0.479645 0.501185 0.523996 0.548572 0.575638 0.606244 0.641905 0.6848 0.738042 0.806034}
    }
    kp_p 2.84323e-05
    kvt_p 0.490743
    kp_n 0.000161519
    kvt_n 0.439759
    cg2 {
        total 4.76879e-14
        parts {gate_m2 1.75595e-14 drain_m1 1.59291e-16 drain_mrp 9.62566e-17 drain_men 2.27835e-16 load 2.9645e-14}
    }
    cg1 {
        total 5.88908e-15
        parts {gate_m1 8.79685e-16 drain_m2 3.66308e-16 drain_mrn 1.80603e-16 gate_nor 4.46248e-15}
    }
    off {mrp 1.34384e-12 m1 3.00523e-13 men 2.61447e-13 mcs 3.64268e-13 m2 2.04837e-12 mrn 2.93532e-13}
    ileak_qb 8.89232e-13
    ileak_q 2.04837e-12
    qin {0.9 7.04541e-16 1.2 1.46926e-15}
    qin_vdd_slope 2.54908e-15
    latch {rise 1.15119e-09 fall 5.7772e-10}
    runs {6 ngspice runs: four dc sweeps of M1 and M2 in one, one operating point of the off currents and leakage, 21 ac points of QB and Q in one, 2 transients of half A and one of the latch}
}
