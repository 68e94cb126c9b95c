# The sizes of cells/thyristor_stage.spice as a sizes file
set sizes {
    XM1A {w 0.5 l 0.5}
    XM2A {w 2 l 4}
    XMRPA {w 0.63 l 2}
    XMRNA {w 0.42 l 0.35}
    XMENA {w 0.42 l 0.35}
    XMCSA {w 2 l 4}
    XINVNA {w 0.42 l 0.35}
    XINVPA {w 0.42 l 1}
    XCLA {w 4.5 l 4.5}
    XM1B {w 0.5 l 0.5}
    XM2B {w 2 l 4}
    XMRPB {w 0.63 l 2}
    XMRNB {w 0.42 l 0.35}
    XMENB {w 0.42 l 0.35}
    XMCSB {w 2 l 4}
    XINVNB {w 0.42 l 0.35}
    XINVPB {w 0.42 l 1}
    XCLB {w 4.5 l 4.5}
    XNOR3P1 {w 2 l 0.35}
    XNOR3P2 {w 2 l 0.35}
    XNOR3P3 {w 2 l 0.35}
    XNOR3N1 {w 0.42 l 0.35}
    XNOR3N2 {w 0.42 l 0.35}
    XNOR3N3 {w 0.42 l 0.35}
    XNOR2P1 {w 2 l 0.35}
    XNOR2P2 {w 2 l 0.35}
    XNOR2N1 {w 0.42 l 0.35}
    XNOR2N2 {w 0.42 l 0.35}
}
