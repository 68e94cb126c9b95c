# Written by cedryn size --objective area from cells/thyristor_stage.spice, design/fit, design/fit/devices, design/reset_map.tcl and the accuracy table of doc/sizing.md; run it again after any of them changes.
set size {
    objective area
    candidates 3840
    judged_in_full 8
    wall_s 9.181
    today {mrn_margin {ss 35.32711319186041 sf 69.66038857610691 fs 18.299757575623474} mrp_margin {ss 1.5255981507445384 sf 1.2152473599804687 fs 3.5507529850530424} leakage_qb {ff 6.07095} leakage_q {ff 6.597674999999999} stage_area {- 449.48735} tuning_ratio {tt 48.1064096720578 ss 66.32033403443978 ff 29.166408501617212} supply_sensitivity {tt 0.6860251807063166 ss 4.703582868894644 ff 0.9112783200429315} ring_current {tt 1.8028504792759081 ss 1.4999636940148307 ff 3.296140727853042} delay_tempco {tt 1977.0848163357061}}
    refusals {
        {mrp_margin sf target} 448
        {leakage_q ff target} 512
        {mrp_margin ss target} 1792
        {supply_sensitivity ss guard} 6
        {stage_area - target} 128
    }
    chosen {
        index 1040
        picks {m2 {1 4} m1 {1 1} load {3 3} mrp {0.42 2} mrn {0.42 0.35} mcs {2 4} latch {1 0.35 0.42 0.35}}
        text {M2 1/4, M1 1/1, CL 3/3, MRP 0.42/2, MRN 0.42/0.35, MCS 2/4, latch 1/0.35 + 0.42/0.35}
        sizes {XM1A {w 1 l 1} XM2A {w 1 l 4} XMRPA {w 0.42 l 2} XMRNA {w 0.42 l 0.35} XMENA {w 0.42 l 0.35} XMCSA {w 2 l 4} XINVNA {w 0.42 l 0.35} XINVPA {w 0.42 l 1} XCLA {w 3 l 3} XM1B {w 1 l 1} XM2B {w 1 l 4} XMRPB {w 0.42 l 2} XMRNB {w 0.42 l 0.35} XMENB {w 0.42 l 0.35} XMCSB {w 2 l 4} XINVNB {w 0.42 l 0.35} XINVPB {w 0.42 l 1} XCLB {w 3 l 3} XNOR3P1 {w 1 l 0.35} XNOR3P2 {w 1 l 0.35} XNOR3P3 {w 1 l 0.35} XNOR3N1 {w 0.42 l 0.35} XNOR3N2 {w 0.42 l 0.35} XNOR3N3 {w 0.42 l 0.35} XNOR2P1 {w 1 l 0.35} XNOR2P2 {w 1 l 0.35} XNOR2N1 {w 0.42 l 0.35} XNOR2N2 {w 0.42 l 0.35}}
        figures {mrn_margin {ss 52.624808859961064 sf 87.56868711832338 fs 26.12750016414826} mrp_margin {ss 1.9152065613971474 sf 1.5759808451078865 fs 4.45754697038357} leakage_qb {ff 6.0497970094936715} leakage_q {ff 4.145892563291139} stage_area {- 406.78735} tuning_ratio {tt 44.93336080499424 ss 65.43299962468198 ff 30.156286131774742} supply_sensitivity {tt 1.7925657894617844 ss 5.8828210608545515 ff 0.117447047376618} ring_current {tt 1.251706683180477 ss 1.0954692467148623 ff 2.381897673111721} delay_tempco {tt 1669.6567786240453}}
        binding {ss {row supply_sensitivity figure 5.8828210608545515 share 0.15959699130649266} sf {row mrp_margin figure 1.5759808451078865 share 0.050653896738591} fs {row mrp_margin figure 4.45754697038357 share 1.971697980255713} ff {row tuning_ratio figure 30.156286131774742 share 0.37074027871703374} - {row stage_area figure 406.78735 share 0.24669009259259259} tt {row ring_current figure 1.251706683180477 share 0.6870733292048807}}
    }
    runner_up {
        index 1048
        picks {m2 {1 4} m1 {1 1} load {3 3} mrp {0.42 2} mrn {0.5 0.35} mcs {2 4} latch {1 0.35 0.42 0.35}}
        text {M2 1/4, M1 1/1, CL 3/3, MRP 0.42/2, MRN 0.5/0.35, MCS 2/4, latch 1/0.35 + 0.42/0.35}
        sizes {XM1A {w 1 l 1} XM2A {w 1 l 4} XMRPA {w 0.42 l 2} XMRNA {w 0.5 l 0.35} XMENA {w 0.42 l 0.35} XMCSA {w 2 l 4} XINVNA {w 0.42 l 0.35} XINVPA {w 0.42 l 1} XCLA {w 3 l 3} XM1B {w 1 l 1} XM2B {w 1 l 4} XMRPB {w 0.42 l 2} XMRNB {w 0.5 l 0.35} XMENB {w 0.42 l 0.35} XMCSB {w 2 l 4} XINVNB {w 0.42 l 0.35} XINVPB {w 0.42 l 1} XCLB {w 3 l 3} XNOR3P1 {w 1 l 0.35} XNOR3P2 {w 1 l 0.35} XNOR3P3 {w 1 l 0.35} XNOR3N1 {w 0.42 l 0.35} XNOR3N2 {w 0.42 l 0.35} XNOR3N3 {w 0.42 l 0.35} XNOR2P1 {w 1 l 0.35} XNOR2P2 {w 1 l 0.35} XNOR2N1 {w 0.42 l 0.35} XNOR2N2 {w 0.42 l 0.35}}
        figures {mrn_margin {ss 62.64858197614413 sf 104.24843704562308 fs 31.104166862081264} mrp_margin {ss 1.9152065613971474 sf 1.5759808451078865 fs 4.45754697038357} leakage_qb {ff 6.0497970094936715} leakage_q {ff 4.145892563291139} stage_area {- 406.78735} tuning_ratio {tt 44.92280701576448 ss 65.40934619442669 ff 30.151101141291598} supply_sensitivity {tt 1.7971287619415295 ss 5.889289318000562 ff 0.12305117266810024} ring_current {tt 1.2487547961123235 ss 1.0946209750242082 ff 2.376077386634905} delay_tempco {tt 1668.803261369568}}
        binding {ss {row supply_sensitivity figure 5.889289318000562 share 0.15867295457134833} sf {row mrp_margin figure 1.5759808451078865 share 0.050653896738591} fs {row mrp_margin figure 4.45754697038357 share 1.971697980255713} ff {row tuning_ratio figure 30.151101141291598 share 0.37050459733143626} - {row stage_area figure 406.78735 share 0.24669009259259259} tt {row ring_current figure 1.2487547961123235 share 0.6878113009719191}}
    }
}
