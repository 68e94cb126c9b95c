# Written by cedryn size --objective area from cells/thyristor_stage.spice, design/fit, design/fit/devices, design/reset_map.tcl and the accuracy table of doc/sizing.md; run it again after any of them changes.
set size {
    objective area
    candidates 3840
    judged_in_full 146
    wall_s 11.55
    today {mrn_margin {ss 35.32711319186041 sf 69.66038857610691 fs 18.299757575623474} mrp_margin {ss 1.5255981507445384 sf 1.2152473599804687 fs 3.5507529850530424} leakage_qb {ff 6.07095} leakage_q {ff 6.597674999999999} stage_area {- 449.48735} tuning_ratio {tt 48.1064096720578 ss 66.32033403443978 ff 29.166408501617212} supply_sensitivity {tt 0.6860251807063166 ss 4.703582868894644 ff 0.9112783200429315} ring_current {tt 1.8028504792759081 ss 1.4999636940148307 ff 3.296140727853042} delay_tempco {tt 1977.0848163357061}}
    refusals {
        {mrp_margin sf target} 448
        {leakage_q ff target} 512
        {mrp_margin ss target} 1792
        {supply_sensitivity ss guard} 144
        {stage_area - target} 128
    }
    chosen {
        index 1459
        picks {m2 {2 4} m1 {0.5 0.5} load {3.7 3.7} mrp {0.63 2} mrn {0.42 0.35} mcs {2 4} latch {1.5 0.35 0.42 0.5}}
        text {M2 2/4, M1 0.5/0.5, CL 3.7/3.7, MRP 0.63/2, MRN 0.42/0.35, MCS 2/4, latch 1.5/0.35 + 0.42/0.5}
        sizes {XM1A {w 0.5 l 0.5} XM2A {w 2 l 4} XMRPA {w 0.63 l 2} XMRNA {w 0.42 l 0.35} XMENA {w 0.42 l 0.35} XMCSA {w 2 l 4} XINVNA {w 0.42 l 0.35} XINVPA {w 0.42 l 1} XCLA {w 3.7 l 3.7} XM1B {w 0.5 l 0.5} XM2B {w 2 l 4} XMRPB {w 0.63 l 2} XMRNB {w 0.42 l 0.35} XMENB {w 0.42 l 0.35} XMCSB {w 2 l 4} XINVNB {w 0.42 l 0.35} XINVPB {w 0.42 l 1} XCLB {w 3.7 l 3.7} XNOR3P1 {w 1.5 l 0.35} XNOR3P2 {w 1.5 l 0.35} XNOR3P3 {w 1.5 l 0.35} XNOR3N1 {w 0.42 l 0.5} XNOR3N2 {w 0.42 l 0.5} XNOR3N3 {w 0.42 l 0.5} XNOR2P1 {w 1.5 l 0.35} XNOR2P2 {w 1.5 l 0.35} XNOR2N1 {w 0.42 l 0.5} XNOR2N2 {w 0.42 l 0.5}}
        figures {mrn_margin {ss 29.674775081162746 sf 58.51472640392981 fs 15.371796363523718} mrp_margin {ss 2.2883972261168077 sf 1.8228710399707033 fs 5.326129477579563} leakage_qb {ff 7.238884272151899} leakage_q {ff 6.597674999999999} stage_area {- 439.943625} tuning_ratio {tt 48.215949253059755 ss 66.05906575235204 ff 30.458097442633736} supply_sensitivity {tt 0.7457259655490213 ss 4.80819271101901 ff 0.8383070070220702} ring_current {tt 1.7405445263445594 ss 1.4669938860451857 ff 3.204932680291119} delay_tempco {tt 1925.4882918024896}}
        binding {ss {row supply_sensitivity figure 4.80819271101901 share 0.3131153269972843} sf {row mrp_margin figure 1.8228710399707033 share 0.21524735998046887} fs {row mrp_margin figure 5.326129477579563 share 2.5507529850530424} ff {row ring_current figure 3.204932680291119 share 0.19876682992722028} - {row stage_area figure 439.943625 share 0.18528958333333334} tt {row ring_current figure 1.7405445263445594 share 0.5648638684138602}}
    }
    runner_up {
        index 1467
        picks {m2 {2 4} m1 {0.5 0.5} load {3.7 3.7} mrp {0.63 2} mrn {0.5 0.35} mcs {2 4} latch {1.5 0.35 0.42 0.5}}
        text {M2 2/4, M1 0.5/0.5, CL 3.7/3.7, MRP 0.63/2, MRN 0.5/0.35, MCS 2/4, latch 1.5/0.35 + 0.42/0.5}
        sizes {XM1A {w 0.5 l 0.5} XM2A {w 2 l 4} XMRPA {w 0.63 l 2} XMRNA {w 0.5 l 0.35} XMENA {w 0.42 l 0.35} XMCSA {w 2 l 4} XINVNA {w 0.42 l 0.35} XINVPA {w 0.42 l 1} XCLA {w 3.7 l 3.7} XM1B {w 0.5 l 0.5} XM2B {w 2 l 4} XMRPB {w 0.63 l 2} XMRNB {w 0.5 l 0.35} XMENB {w 0.42 l 0.35} XMCSB {w 2 l 4} XINVNB {w 0.42 l 0.35} XINVPB {w 0.42 l 1} XCLB {w 3.7 l 3.7} XNOR3P1 {w 1.5 l 0.35} XNOR3P2 {w 1.5 l 0.35} XNOR3P3 {w 1.5 l 0.35} XNOR3N1 {w 0.42 l 0.5} XNOR3N2 {w 0.42 l 0.5} XNOR3N3 {w 0.42 l 0.5} XNOR2P1 {w 1.5 l 0.35} XNOR2P2 {w 1.5 l 0.35} XNOR2N1 {w 0.42 l 0.5} XNOR2N2 {w 0.42 l 0.5}}
        figures {mrn_margin {ss 35.32711319186041 sf 69.66038857610691 fs 18.299757575623474} mrp_margin {ss 2.2883972261168077 sf 1.8228710399707033 fs 5.326129477579563} leakage_qb {ff 7.238884272151899} leakage_q {ff 6.597674999999999} stage_area {- 439.943625} tuning_ratio {tt 48.20565118113182 ss 66.03996730074567 ff 30.45338403167004} supply_sensitivity {tt 0.7497091331200542 ss 4.813949076389339 ff 0.8328149989082398} ring_current {tt 1.7323885932922674 ss 1.4641381283936061 ff 3.1894428313051786} delay_tempco {tt 1924.6424785783167}}
        binding {ss {row supply_sensitivity figure 4.813949076389339 share 0.31229298908723724} sf {row mrp_margin figure 1.8228710399707033 share 0.21524735998046887} fs {row mrp_margin figure 5.326129477579563 share 2.5507529850530424} ff {row ring_current figure 3.1894428313051786 share 0.20263929217370535} - {row stage_area figure 439.943625 share 0.18528958333333334} tt {row ring_current figure 1.7323885932922674 share 0.5669028516769332}}
    }
}
