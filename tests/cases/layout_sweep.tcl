# Candidates of the sizing grid that the layout sweep draws and signs off, W and L in um
set candidates {
    min {
        XM2A {1 2} XM2B {1 2}
        XM1A {0.5 0.5} XM1B {0.5 0.5}
        XCLA {2 2} XCLB {2 2}
        XMRPA {0.42 2} XMRPB {0.42 2}
        XMRNA {0.42 0.35} XMRNB {0.42 0.35}
        XMCSA {2 4} XMCSB {2 4}
        XNOR3P1 {1 0.35} XNOR3P2 {1 0.35} XNOR3P3 {1 0.35} XNOR2P1 {1 0.35} XNOR2P2 {1 0.35}
        XNOR3N1 {0.42 0.35} XNOR3N2 {0.42 0.35} XNOR3N3 {0.42 0.35} XNOR2N1 {0.42 0.35} XNOR2N2 {0.42 0.35}
    }
    max {
        XM2A {2 8} XM2B {2 8}
        XM1A {1 1} XM1B {1 1}
        XCLA {5 5} XCLB {5 5}
        XMRPA {1 2} XMRPB {1 2}
        XMRNA {0.5 0.35} XMRNB {0.5 0.35}
        XMCSA {3 5} XMCSB {3 5}
        XNOR3P1 {2 0.35} XNOR3P2 {2 0.35} XNOR3P3 {2 0.35} XNOR2P1 {2 0.35} XNOR2P2 {2 0.35}
        XNOR3N1 {0.42 0.35} XNOR3N2 {0.42 0.35} XNOR3N3 {0.42 0.35} XNOR2N1 {0.42 0.35} XNOR2N2 {0.42 0.35}
    }
    m2_1x2 {
        XM2A {1 2} XM2B {1 2}
    }
    latch_2x035 {
        XNOR3P1 {2 0.35} XNOR3P2 {2 0.35} XNOR3P3 {2 0.35} XNOR2P1 {2 0.35} XNOR2P2 {2 0.35}
        XNOR3N1 {0.42 0.35} XNOR3N2 {0.42 0.35} XNOR3N3 {0.42 0.35} XNOR2N1 {0.42 0.35} XNOR2N2 {0.42 0.35}
    }
    mcs_3x5_m2_2p5x3 {
        XMCSA {3 5} XMCSB {3 5}
        XM2A {2.5 3} XM2B {2.5 3}
    }
    mrp_042x4_latch_n_042x05 {
        XMRPA {0.42 4} XMRPB {0.42 4}
        XNOR3P1 {1.5 0.35} XNOR3P2 {1.5 0.35} XNOR3P3 {1.5 0.35} XNOR2P1 {1.5 0.35} XNOR2P2 {1.5 0.35}
        XNOR3N1 {0.42 0.5} XNOR3N2 {0.42 0.5} XNOR3N3 {0.42 0.5} XNOR2N1 {0.42 0.5} XNOR2N2 {0.42 0.5}
    }
    mrp_1x2_m1_1x1_cl5 {
        XMRPA {1 2} XMRPB {1 2}
        XM1A {1 1} XM1B {1 1}
        XCLA {5 5} XCLB {5 5}
    }
    m2_3x4_cl2_mrn_042 {
        XM2A {3 4} XM2B {3 4}
        XCLA {2 2} XCLB {2 2}
        XMRNA {0.42 0.35} XMRNB {0.42 0.35}
    }
    m2_2x8_mcs_3x5_latch_2x035 {
        XM2A {2 8} XM2B {2 8}
        XMCSA {3 5} XMCSB {3 5}
        XNOR3P1 {2 0.35} XNOR3P2 {2 0.35} XNOR3P3 {2 0.35} XNOR2P1 {2 0.35} XNOR2P2 {2 0.35}
        XNOR3N1 {0.42 0.35} XNOR3N2 {0.42 0.35} XNOR3N3 {0.42 0.35} XNOR2N1 {0.42 0.35} XNOR2N2 {0.42 0.35}
    }
}
