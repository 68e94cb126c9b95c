# Written by cedryn size --objective area from cells/thyristor_stage.spice, design/fit, design/fit/devices, design/reset_map.tcl and the accuracy table of doc/sizing.md; run it again after any of them changes.
set size {
    objective area
    candidates 3840
    judged_in_full 414
    wall_s 48.841
    today {mrn_margin {ss 30.451146145638013 sf 61.33329769067788 fs 16.810693061057368} mrp_margin {ss 2.1444200075879554 sf 1.7081829521350376 fs 4.991029740980209} leakage_qb {ff 8.982375} leakage_q {ff 6.597674999999999} stage_area {- 449.48735} tuning_ratio {tt 49.68573031059825 ss 68.25019176244064 ff 32.32851371780634} supply_sensitivity {tt 0.7053988108169135 ss 4.187018007261124 ff 1.961630760330925} ring_current {tt 1.9895563514776018 ss 1.7325936975606075 ff 3.6589561604168606} delay_tempco {tt 1759.1664034949777}}
    refusals {
        {mrp_margin ss target} 1984
        {leakage_q ff target} 512
        {mrp_margin sf target} 320
        {supply_sensitivity ss guard} 412
        {stage_area - target} 128
    }
    chosen {
        index 900
        picks {m2 {1 4} m1 {0.5 0.5} load {5 5} mrp {0.63 2} mrn {0.42 0.35} mcs {3 5} latch {1 0.35 0.42 0.35}}
        text {M2 1/4, M1 0.5/0.5, CL 5/5, MRP 0.63/2, MRN 0.42/0.35, MCS 3/5, latch 1/0.35 + 0.42/0.35}
        sizes {XM1A {w 0.5 l 0.5} XM2A {w 1 l 4} XMRPA {w 0.63 l 2} XMRNA {w 0.42 l 0.35} XMENA {w 0.42 l 0.35} XMCSA {w 3 l 5} XINVNA {w 0.42 l 0.35} XINVPA {w 0.42 l 1} XCLA {w 5 l 5} XM1B {w 0.5 l 0.5} XM2B {w 1 l 4} XMRPB {w 0.63 l 2} XMRNB {w 0.42 l 0.35} XMENB {w 0.42 l 0.35} XMCSB {w 3 l 5} XINVNB {w 0.42 l 0.35} XINVPB {w 0.42 l 1} XCLB {w 5 l 5} XNOR3P1 {w 1 l 0.35} XNOR3P2 {w 1 l 0.35} XNOR3P3 {w 1 l 0.35} XNOR3N1 {w 0.42 l 0.35} XNOR3N2 {w 0.42 l 0.35} XNOR3N3 {w 0.42 l 0.35} XNOR2P1 {w 1 l 0.35} XNOR2P2 {w 1 l 0.35} XNOR2N1 {w 0.42 l 0.35} XNOR2N2 {w 0.42 l 0.35}}
        figures {mrn_margin {ss 56.34256288038922 sf 106.48403069855274 fs 32.45252043079935} mrp_margin {ss 2.522689245761144 sf 2.0095012860799546 fs 6.065335716310203} leakage_qb {ff 8.982375} leakage_q {ff 4.83625} stage_area {- 474.57734999999997} tuning_ratio {ss 65.73722821589521 tt 45.34017628284038 ff 31.07157262272778} supply_sensitivity {ss 3.8639694529247497 tt 0.18847517994349802 ff 1.5006114928206948} ring_current {ss 1.5432944477443298 tt 1.6745225964009736 ff 2.867932860472639} delay_tempco {tt 1566.983036404042}}
        binding {ss {row supply_sensitivity figure 3.8639694529247497 share 0.4480043638678929} sf {row mrp_margin figure 2.0095012860799546 share 0.3396675240533031} fs {row mrp_margin figure 6.065335716310203 share 3.0435571442068023} ff {row leakage_qb figure 8.982375 share 0.10176250000000006} - {row stage_area figure 474.57734999999997 share 0.12115305555555561} tt {row ring_current figure 1.6745225964009736 share 0.5813693508997566}}
    }
    runner_up {
        index 908
        picks {m2 {1 4} m1 {0.5 0.5} load {5 5} mrp {0.63 2} mrn {0.5 0.35} mcs {3 5} latch {1 0.35 0.42 0.35}}
        text {M2 1/4, M1 0.5/0.5, CL 5/5, MRP 0.63/2, MRN 0.5/0.35, MCS 3/5, latch 1/0.35 + 0.42/0.35}
        sizes {XM1A {w 0.5 l 0.5} XM2A {w 1 l 4} XMRPA {w 0.63 l 2} XMRNA {w 0.5 l 0.35} XMENA {w 0.42 l 0.35} XMCSA {w 3 l 5} XINVNA {w 0.42 l 0.35} XINVPA {w 0.42 l 1} XCLA {w 5 l 5} XM1B {w 0.5 l 0.5} XM2B {w 1 l 4} XMRPB {w 0.63 l 2} XMRNB {w 0.5 l 0.35} XMENB {w 0.42 l 0.35} XMCSB {w 3 l 5} XINVNB {w 0.42 l 0.35} XINVPB {w 0.42 l 1} XCLB {w 5 l 5} XNOR3P1 {w 1 l 0.35} XNOR3P2 {w 1 l 0.35} XNOR3P3 {w 1 l 0.35} XNOR3N1 {w 0.42 l 0.35} XNOR3N2 {w 0.42 l 0.35} XNOR3N3 {w 0.42 l 0.35} XNOR2P1 {w 1 l 0.35} XNOR2P2 {w 1 l 0.35} XNOR2N1 {w 0.42 l 0.35} XNOR2N2 {w 0.42 l 0.35}}
        figures {mrn_margin {ss 67.07447961951097 sf 126.7667032125628 fs 38.63395289380876} mrp_margin {ss 2.522689245761144 sf 2.0095012860799546 fs 6.065335716310203} leakage_qb {ff 8.982375} leakage_q {ff 4.83625} stage_area {- 474.57734999999997} tuning_ratio {ss 65.71646437614717 tt 45.33079392280199 ff 31.06660354172775} supply_sensitivity {ss 3.8723844128896645 tt 0.18597193191459524 ff 1.493892450614567} ring_current {ss 1.543160407933458 tt 1.6725058046041583 ff 2.863438931325831} delay_tempco {tt 1566.1247678241511}}
        binding {ss {row supply_sensitivity figure 3.8723844128896645 share 0.44680222673004794} sf {row mrp_margin figure 2.0095012860799546 share 0.3396675240533031} fs {row mrp_margin figure 6.065335716310203 share 3.0435571442068023} ff {row leakage_qb figure 8.982375 share 0.10176250000000006} - {row stage_area figure 474.57734999999997 share 0.12115305555555561} tt {row ring_current figure 1.6725058046041583 share 0.5818735488489604}}
    }
}
