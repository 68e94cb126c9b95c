# Written by cedryn size --objective area from cells/thyristor_stage.spice, design/fit, design/fit/devices, design/reset_map.tcl and the accuracy table of doc/sizing.md; run it again after any of them changes.
set size {
    objective area
    candidates 3840
    judged_in_full 2
    wall_s 3.654
    today {mrn_margin {ss 35.32711319186041 sf 69.66038857610691 fs 18.299757575623474} mrp_margin {ss 1.5255981507445384 sf 1.2152473599804687 fs 3.5507529850530424} leakage_qb {ff 6.07095} leakage_q {ff 6.597674999999999} stage_area {- 449.48735} tuning_ratio {tt 48.1064096720578 ss 66.32033403443978 ff 29.166408501617212} supply_sensitivity {tt 0.6860251807917507 ss 4.703582868886906 ff 0.9112783200250629} ring_current {tt 1.802850479246217 ss 1.4999636939731746 ff 3.296140727848896} delay_tempco {tt 1977.0848164124138}}
    refusals {
        {reset - unjudged} 2880
        {mrp_margin sf target} 128
        {area - unjudged} 96
        {mrp_margin ss target} 448
        {stage_area - target} 48
    }
    chosen {
        index 656
        picks {m2 {1 4} m1 {0.5 0.5} load {2 2} mrp {0.63 2} mrn {0.42 0.35} mcs {2 4} latch {1 0.35 0.42 0.35}}
        text {M2 1/4, M1 0.5/0.5, CL 2/2, MRP 0.63/2, MRN 0.42/0.35, MCS 2/4, latch 1/0.35 + 0.42/0.35}
        sizes {XM1A {w 0.5 l 0.5} XM2A {w 1 l 4} XMRPA {w 0.63 l 2} XMRNA {w 0.42 l 0.35} XMENA {w 0.42 l 0.35} XMCSA {w 2 l 4} XINVNA {w 0.42 l 0.35} XINVPA {w 0.42 l 1} XCLA {w 2 l 2} XM1B {w 0.5 l 0.5} XM2B {w 1 l 4} XMRPB {w 0.63 l 2} XMRNB {w 0.42 l 0.35} XMENB {w 0.42 l 0.35} XMCSB {w 2 l 4} XINVNB {w 0.42 l 0.35} XINVPB {w 0.42 l 1} XCLB {w 2 l 2} XNOR3P1 {w 1 l 0.35} XNOR3P2 {w 1 l 0.35} XNOR3P3 {w 1 l 0.35} XNOR3N1 {w 0.42 l 0.35} XNOR3N2 {w 0.42 l 0.35} XNOR3N3 {w 0.42 l 0.35} XNOR2P1 {w 1 l 0.35} XNOR2P2 {w 1 l 0.35} XNOR2N1 {w 0.42 l 0.35} XNOR2N2 {w 0.42 l 0.35}}
        figures {mrn_margin {ss 56.08352725138502 sf 93.32406058590162 fs 29.674775081162746} mrp_margin {ss 2.7809686876250788 sf 2.2152392189092494 fs 6.472564786542718} leakage_qb {ff 7.238884272151899} leakage_q {ff 4.145892563291139} stage_area {- 413.65734999999995} tuning_ratio {tt 44.460171382040166 ss 62.37279792561384 ff 32.55618626473069} supply_sensitivity {tt 2.05623764775545 ss 6.142959680760721 ff 0.3396776726002253} ring_current {tt 1.0289586778678745 ss 0.8412955951693379 ff 2.1902750132632245} delay_tempco {tt 1698.5676740295578}}
        binding {ss {row supply_sensitivity figure 6.142959680760721 share 0.122434331319897} sf {row mrp_margin figure 2.2152392189092494 share 0.47682614593949957} fs {row mrp_margin figure 6.472564786542718 share 3.315043191028479} ff {row leakage_qb figure 7.238884272151899 share 0.27611157278481013} - {row stage_area figure 413.65734999999995 share 0.23396787037037045} tt {row supply_sensitivity figure 2.05623764775545 share 0.7062517646063642}}
    }
    runner_up {
        index 664
        picks {m2 {1 4} m1 {0.5 0.5} load {2 2} mrp {0.63 2} mrn {0.5 0.35} mcs {2 4} latch {1 0.35 0.42 0.35}}
        text {M2 1/4, M1 0.5/0.5, CL 2/2, MRP 0.63/2, MRN 0.5/0.35, MCS 2/4, latch 1/0.35 + 0.42/0.35}
        sizes {XM1A {w 0.5 l 0.5} XM2A {w 1 l 4} XMRPA {w 0.63 l 2} XMRNA {w 0.5 l 0.35} XMENA {w 0.42 l 0.35} XMCSA {w 2 l 4} XINVNA {w 0.42 l 0.35} XINVPA {w 0.42 l 1} XCLA {w 2 l 2} XM1B {w 0.5 l 0.5} XM2B {w 1 l 4} XMRPB {w 0.63 l 2} XMRNB {w 0.5 l 0.35} XMENB {w 0.42 l 0.35} XMCSB {w 2 l 4} XINVNB {w 0.42 l 0.35} XINVPB {w 0.42 l 1} XCLB {w 2 l 2} XNOR3P1 {w 1 l 0.35} XNOR3P2 {w 1 l 0.35} XNOR3P3 {w 1 l 0.35} XNOR3N1 {w 0.42 l 0.35} XNOR3N2 {w 0.42 l 0.35} XNOR3N3 {w 0.42 l 0.35} XNOR2P1 {w 1 l 0.35} XNOR2P2 {w 1 l 0.35} XNOR2N1 {w 0.42 l 0.35} XNOR2N2 {w 0.42 l 0.35}}
        figures {mrn_margin {ss 66.76610387069645 sf 111.10007212607337 fs 35.32711319186041} mrp_margin {ss 2.7809686876250788 sf 2.2152392189092494 fs 6.472564786542718} leakage_qb {ff 7.238884272151899} leakage_q {ff 4.145892563291139} stage_area {- 413.65734999999995} tuning_ratio {tt 44.44682016280624 ss 62.34411238828158 ff 32.54866675637934} supply_sensitivity {tt 2.0617533101998418 ss 6.150369208561005 ff 0.3448148381667443} ring_current {tt 1.0258652962271382 ss 0.8403565687567902 ff 2.1842786791633646} delay_tempco {tt 1697.5469420029806}}
        binding {ss {row supply_sensitivity figure 6.150369208561005 share 0.1213758273484278} sf {row mrp_margin figure 2.2152392189092494 share 0.47682614593949957} fs {row mrp_margin figure 6.472564786542718 share 3.315043191028479} ff {row leakage_qb figure 7.238884272151899 share 0.27611157278481013} - {row stage_area figure 413.65734999999995 share 0.23396787037037045} tt {row supply_sensitivity figure 2.0617533101998418 share 0.7054638128285939}}
    }
}
