# Written by cedryn size --objective area from cells/thyristor_stage.spice, design/fit, design/fit/devices, design/reset_map.tcl and the accuracy table of doc/sizing.md; run it again after any of them changes.
set size {
    objective area
    candidates 3840
    judged_in_full 2
    wall_s 9.06
    today {mrn_margin {ss 35.32711319186041 sf 69.66038857610691 fs 18.299757575623474} mrp_margin {ss 1.5255981507445384 sf 1.2152473599804687 fs 3.5507529850530424} leakage_qb {ff 6.07095} leakage_q {ff 6.597674999999999} stage_area {- 449.48735} tuning_ratio {tt 48.1064096720578 ss 66.32033403443978 ff 29.166408501617212} supply_sensitivity {tt 0.6860251807063166 ss 4.703582868894644 ff 0.9112783200429315} ring_current {tt 1.8028504792759081 ss 1.4999636940148307 ff 3.296140727853042} delay_tempco {tt 1977.0848163357061}}
    refusals {
        {mrp_margin sf target} 448
        {leakage_q ff target} 512
        {mrp_margin ss target} 1792
        {stage_area - target} 128
    }
    chosen {
        index 960
        picks {m2 {1 4} m1 {1 1} load {2 2} mrp {0.42 2} mrn {0.42 0.35} mcs {2 4} latch {1 0.35 0.42 0.35}}
        text {M2 1/4, M1 1/1, CL 2/2, MRP 0.42/2, MRN 0.42/0.35, MCS 2/4, latch 1/0.35 + 0.42/0.35}
        sizes {XM1A {w 1 l 1} XM2A {w 1 l 4} XMRPA {w 0.42 l 2} XMRNA {w 0.42 l 0.35} XMENA {w 0.42 l 0.35} XMCSA {w 2 l 4} XINVNA {w 0.42 l 0.35} XINVPA {w 0.42 l 1} XCLA {w 2 l 2} XM1B {w 1 l 1} XM2B {w 1 l 4} XMRPB {w 0.42 l 2} XMRNB {w 0.42 l 0.35} XMENB {w 0.42 l 0.35} XMCSB {w 2 l 4} XINVNB {w 0.42 l 0.35} XINVPB {w 0.42 l 1} XCLB {w 2 l 2} XNOR3P1 {w 1 l 0.35} XNOR3P2 {w 1 l 0.35} XNOR3P3 {w 1 l 0.35} XNOR3N1 {w 0.42 l 0.35} XNOR3N2 {w 0.42 l 0.35} XNOR3N3 {w 0.42 l 0.35} XNOR2P1 {w 1 l 0.35} XNOR2P2 {w 1 l 0.35} XNOR2N1 {w 0.42 l 0.35} XNOR2N2 {w 0.42 l 0.35}}
        figures {mrn_margin {ss 52.624808859961064 sf 87.56868711832338 fs 26.12750016414826} mrp_margin {ss 1.9152065613971474 sf 1.5759808451078865 fs 4.45754697038357} leakage_qb {ff 6.0497970094936715} leakage_q {ff 4.145892563291139} stage_area {- 406.78735} tuning_ratio {tt 43.19856345442952 ss 61.27020434963722 ff 30.084060913090244} supply_sensitivity {tt 2.3854864768068986 ss 6.423237891958817 ff 0.9437595707060717} ring_current {tt 1.0699328856985644 ss 0.8752229195993464 ff 2.2432088467999045} delay_tempco {tt 1691.3061177552338}}
        binding {ss {row supply_sensitivity figure 6.423237891958817 share 0.0823945868630261} sf {row mrp_margin figure 1.5759808451078865 share 0.050653896738591} fs {row mrp_margin figure 4.45754697038357 share 1.971697980255713} ff {row tuning_ratio figure 30.084060913090244 share 0.36745731423137473} - {row stage_area figure 406.78735 share 0.24669009259259259} tt {row supply_sensitivity figure 2.3854864768068986 share 0.6592162175990145}}
    }
    runner_up {
        index 968
        picks {m2 {1 4} m1 {1 1} load {2 2} mrp {0.42 2} mrn {0.5 0.35} mcs {2 4} latch {1 0.35 0.42 0.35}}
        text {M2 1/4, M1 1/1, CL 2/2, MRP 0.42/2, MRN 0.5/0.35, MCS 2/4, latch 1/0.35 + 0.42/0.35}
        sizes {XM1A {w 1 l 1} XM2A {w 1 l 4} XMRPA {w 0.42 l 2} XMRNA {w 0.5 l 0.35} XMENA {w 0.42 l 0.35} XMCSA {w 2 l 4} XINVNA {w 0.42 l 0.35} XINVPA {w 0.42 l 1} XCLA {w 2 l 2} XM1B {w 1 l 1} XM2B {w 1 l 4} XMRPB {w 0.42 l 2} XMRNB {w 0.5 l 0.35} XMENB {w 0.42 l 0.35} XMCSB {w 2 l 4} XINVNB {w 0.42 l 0.35} XINVPB {w 0.42 l 1} XCLB {w 2 l 2} XNOR3P1 {w 1 l 0.35} XNOR3P2 {w 1 l 0.35} XNOR3P3 {w 1 l 0.35} XNOR3N1 {w 0.42 l 0.35} XNOR3N2 {w 0.42 l 0.35} XNOR3N3 {w 0.42 l 0.35} XNOR2P1 {w 1 l 0.35} XNOR2P2 {w 1 l 0.35} XNOR2N1 {w 0.42 l 0.35} XNOR2N2 {w 0.42 l 0.35}}
        figures {mrn_margin {ss 62.64858197614413 sf 104.24843704562308 fs 31.104166862081264} mrp_margin {ss 1.9152065613971474 sf 1.5759808451078865 fs 4.45754697038357} leakage_qb {ff 6.0497970094936715} leakage_q {ff 4.145892563291139} stage_area {- 406.78735} tuning_ratio {tt 43.18712789571901 ss 61.2452599722977 ff 30.078092712020197} supply_sensitivity {tt 2.3902880900719543 ss 6.4297957460651585 ff 0.9482046079639054} ring_current {tt 1.0669455440991875 ss 0.8743342582000431 ff 2.2373555079906917} delay_tempco {tt 1690.4269108000904}}
        binding {ss {row supply_sensitivity figure 6.4297957460651585 share 0.08145775056212022} sf {row mrp_margin figure 1.5759808451078865 share 0.050653896738591} fs {row mrp_margin figure 4.45754697038357 share 1.971697980255713} ff {row tuning_ratio figure 30.078092712020197 share 0.36718603236455444} - {row stage_area figure 406.78735 share 0.24669009259259259} tt {row supply_sensitivity figure 2.3902880900719543 share 0.6585302728468637}}
    }
}
