# Written by cedryn fit sf from cells/thyristor_stage.spice; run it again after any resize.
set fit {
    corner sf
    process sf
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
        vgs {0.541029 0.560407 0.580556 0.601326 0.622538 0.644057 0.665859 0.688072 0.710987 0.735057 0.760905 0.789343 0.821402 0.85837 0.901813 0.953595 1.01593 1.09159 1.18475 1.30356 1.46979}
    }
    vth_n {
        current {1e-09 1.58489e-09 2.51189e-09 3.98107e-09 6.30957e-09 1e-08 1.58489e-08 2.51189e-08 3.98107e-08 6.30957e-08 1e-07 1.58489e-07 2.51189e-07 3.98107e-07 6.30957e-07 1e-06 1.58489e-06 2.51189e-06 3.98107e-06 6.30957e-06 1e-05}
        vgs {0.318004 0.330991 0.344221 0.357749 0.371638 0.385959 0.400784 0.416181 0.432209 0.448907 0.466307 0.484453 0.503449 0.523504 0.544989 0.568487 0.594864 0.625376 0.661811 0.7067 0.763593}
    }
    kp_p 2.56342e-05
    kvt_p 0.678004
    kp_n 0.000243194
    kvt_n 0.467328
    cg2 {
        total 4.72263e-14
        parts {gate_m2 1.70888e-14 drain_m1 1.50717e-16 drain_mrp 1.02764e-16 drain_men 2.39005e-16 load 2.9645e-14}
    }
    cg1 {
        total 4.06481e-15
        parts {gate_m1 8.16123e-16 drain_m2 4.07461e-16 drain_mrn 1.6599e-16 gate_nor 2.67524e-15}
    }
    off {mrp 1.09048e-14 m1 1.79535e-14 men 1.98834e-14 mcs 1.61676e-14 m2 1.09153e-14 mrn 1.91262e-14}
    ileak_qb -2.67243e-14
    ileak_q 1.09153e-14
    qin {0.9 -1.92211e-17 1.2 6.18192e-16}
    qin_vdd_slope 2.12471e-15
    latch {rise 1.52056e-09 fall 5.21259e-10}
    runs {6 ngspice runs: four dc sweeps of M1 and M2 in one, one operating point of the off currents and leakage, 21 ac points of QB and Q in one, 2 transients of half A and one of the latch}
}
