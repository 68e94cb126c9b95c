# Written by cedryn size --objective area from cells/thyristor_stage.spice, design/fit, design/fit/devices, design/reset_map.tcl and the accuracy table of doc/sizing.md; run it again after any of them changes.
set size {
    objective area
    candidates 3840
    judged_in_full 170
    wall_s 11.237
    today {mrn_margin {ss 30.451146145638013 sf 61.33329769067788 fs 16.810693061057368} mrp_margin {ss 2.2883972261168077 sf 1.8228710399707033 fs 5.326129477579563} leakage_qb {ff 8.982375} leakage_q {ff 6.597674999999999} stage_area {- 439.943625} tuning_ratio {tt 48.6745399773166 ss 66.1394555126156 ff 32.61374553563591} supply_sensitivity {tt 0.43022129873772885 ss 3.8544454558433205 ff 2.241713124988636} ring_current {tt 1.73613892493378 ss 1.4531825179571973 ff 3.169167968462755} delay_tempco {tt 1808.0946713526475}}
    refusals {
        {mrp_margin sf target} 320
        {leakage_q ff target} 512
        {mrp_margin ss target} 1792
        {supply_sensitivity ss guard} 168
        {stage_area - target} 128
    }
    chosen {
        index 1459
        picks {m2 {2 4} m1 {0.5 0.5} load {3.7 3.7} mrp {0.63 2} mrn {0.42 0.35} mcs {2 4} latch {1.5 0.35 0.42 0.5}}
        text {M2 2/4, M1 0.5/0.5, CL 3.7/3.7, MRP 0.63/2, MRN 0.42/0.35, MCS 2/4, latch 1.5/0.35 + 0.42/0.5}
        sizes {XM1A {w 0.5 l 0.5} XM2A {w 2 l 4} XMRPA {w 0.63 l 2} XMRNA {w 0.42 l 0.35} XMENA {w 0.42 l 0.35} XMCSA {w 2 l 4} XINVNA {w 0.42 l 0.35} XINVPA {w 0.42 l 1} XCLA {w 3.7 l 3.7} XM1B {w 0.5 l 0.5} XM2B {w 2 l 4} XMRPB {w 0.63 l 2} XMRNB {w 0.42 l 0.35} XMENB {w 0.42 l 0.35} XMCSB {w 2 l 4} XINVNB {w 0.42 l 0.35} XINVPB {w 0.42 l 1} XCLB {w 3.7 l 3.7} XNOR3P1 {w 1.5 l 0.35} XNOR3P2 {w 1.5 l 0.35} XNOR3P3 {w 1.5 l 0.35} XNOR3N1 {w 0.42 l 0.5} XNOR3N2 {w 0.42 l 0.5} XNOR3N3 {w 0.42 l 0.5} XNOR2P1 {w 1.5 l 0.35} XNOR2P2 {w 1.5 l 0.35} XNOR2N1 {w 0.42 l 0.5} XNOR2N2 {w 0.42 l 0.5}}
        figures {mrn_margin {ss 30.451146145638013 sf 61.33329769067788 fs 16.810693061057368} mrp_margin {ss 2.2883972261168077 sf 1.8228710399707033 fs 5.326129477579563} leakage_qb {ff 8.982375} leakage_q {ff 6.597674999999999} stage_area {- 439.943625} tuning_ratio {ss 66.1394555126156 tt 48.6745399773166 ff 32.61374553563591} supply_sensitivity {ss 3.8544454558433205 tt 0.43022129873772885 ff 2.241713124988636} ring_current {ss 1.4531825179571973 tt 1.73613892493378 ff 3.169167968462755} delay_tempco {tt 1808.0946713526475}}
        binding {ss {row supply_sensitivity figure 3.8544454558433205 share 0.4493649348795256} sf {row mrp_margin figure 1.8228710399707033 share 0.21524735998046887} fs {row mrp_margin figure 5.326129477579563 share 2.5507529850530424} ff {row leakage_qb figure 8.982375 share 0.10176250000000006} - {row stage_area figure 439.943625 share 0.18528958333333334} tt {row ring_current figure 1.73613892493378 share 0.5659652687665551}}
    }
    runner_up {
        index 1467
        picks {m2 {2 4} m1 {0.5 0.5} load {3.7 3.7} mrp {0.63 2} mrn {0.5 0.35} mcs {2 4} latch {1.5 0.35 0.42 0.5}}
        text {M2 2/4, M1 0.5/0.5, CL 3.7/3.7, MRP 0.63/2, MRN 0.5/0.35, MCS 2/4, latch 1.5/0.35 + 0.42/0.5}
        sizes {XM1A {w 0.5 l 0.5} XM2A {w 2 l 4} XMRPA {w 0.63 l 2} XMRNA {w 0.5 l 0.35} XMENA {w 0.42 l 0.35} XMCSA {w 2 l 4} XINVNA {w 0.42 l 0.35} XINVPA {w 0.42 l 1} XCLA {w 3.7 l 3.7} XM1B {w 0.5 l 0.5} XM2B {w 2 l 4} XMRPB {w 0.63 l 2} XMRNB {w 0.5 l 0.35} XMENB {w 0.42 l 0.35} XMCSB {w 2 l 4} XINVNB {w 0.42 l 0.35} XINVPB {w 0.42 l 1} XCLB {w 3.7 l 3.7} XNOR3P1 {w 1.5 l 0.35} XNOR3P2 {w 1.5 l 0.35} XNOR3P3 {w 1.5 l 0.35} XNOR3N1 {w 0.42 l 0.5} XNOR3N2 {w 0.42 l 0.5} XNOR3N3 {w 0.42 l 0.5} XNOR2P1 {w 1.5 l 0.35} XNOR2P2 {w 1.5 l 0.35} XNOR2N1 {w 0.42 l 0.5} XNOR2N2 {w 0.42 l 0.5}}
        figures {mrn_margin {ss 36.251364459092876 sf 73.01583058414033 fs 20.012729834592108} mrp_margin {ss 2.2883972261168077 sf 1.8228710399707033 fs 5.326129477579563} leakage_qb {ff 8.982375} leakage_q {ff 6.597674999999999} stage_area {- 439.943625} tuning_ratio {ss 66.1200167358108 tt 48.66382364986709 ff 32.607838175559465} supply_sensitivity {ss 3.8602687776872213 tt 0.42777058366983217 ff 2.2356051694878016} ring_current {ss 1.4511751886390964 tt 1.7288649011803907 ff 3.1545485068560755} delay_tempco {tt 1807.2835989002203}}
        binding {ss {row supply_sensitivity figure 3.8602687776872213 share 0.44853303175896836} sf {row mrp_margin figure 1.8228710399707033 share 0.21524735998046887} fs {row mrp_margin figure 5.326129477579563 share 2.5507529850530424} ff {row leakage_qb figure 8.982375 share 0.10176250000000006} - {row stage_area figure 439.943625 share 0.18528958333333334} tt {row ring_current figure 1.7288649011803907 share 0.5677837747049024}}
    }
}
