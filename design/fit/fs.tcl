# Written by cedryn fit fs from cells/thyristor_stage.spice; run it again after any resize.
set fit {
    corner fs
    process fs
    vdd 0.9
    temp -40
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
        vgs {0.251559 0.271841 0.292707 0.31398 0.335542 0.357394 0.379694 0.402758 0.427064 0.453255 0.482151 0.514778 0.552377 0.596385 0.648388 0.71006 0.78317 0.869833 0.973325 1.09976 1.2599}
    }
    vth_n {
        current {1e-09 1.58489e-09 2.51189e-09 3.98107e-09 6.30957e-09 1e-08 1.58489e-08 2.51189e-08 3.98107e-08 6.30957e-08 1e-07 1.58489e-07 2.51189e-07 3.98107e-07 6.30957e-07 1e-06 1.58489e-06 2.51189e-06 3.98107e-06 6.30957e-06 1e-05}
        vgs {0.416695 0.429675 0.442897 0.456415 0.470293 0.484601 0.499411 0.514794 0.530807 0.547494 0.564885 0.583028 0.602027 0.622091 0.643592 0.667119 0.693552 0.724167 0.760802 0.806069 0.86367}
    }
    kp_p 3.12053e-05
    kvt_p 0.461933
    kp_n 0.000260949
    kvt_n 0.57949
    cg2 {
        total 4.75102e-14
        parts {gate_m2 1.74062e-14 drain_m1 1.73052e-16 drain_mrp 8.68772e-17 drain_men 1.9909e-16 load 2.9645e-14}
    }
    cg1 {
        total 5.74544e-15
        parts {gate_m1 7.25431e-16 drain_m2 3.43716e-16 drain_mrn 1.95957e-16 gate_nor 4.48033e-15}
    }
    off {mrp 8.10436e-13 m1 1.10597e-14 men 1.09791e-14 mcs 1.14075e-14 m2 5.51645e-13 mrn 1.10094e-14}
    ileak_qb 6.72947e-13
    ileak_q 5.51645e-13
    qin {0.9 1.07843e-15 1.2 1.8396e-15}
    qin_vdd_slope 2.5372e-15
    latch {rise 1.50426e-09 fall 8.61059e-10}
    runs {6 ngspice runs: four dc sweeps of M1 and M2 in one, one operating point of the off currents and leakage, 21 ac points of QB and Q in one, 2 transients of half A and one of the latch}
}
