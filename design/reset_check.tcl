# Written by cedryn resetmap --check from design/reset_map.tcl; run it again after the map.
set reset_check {
    map_boundaries {ss {mrn 10.657901150973304 mrp 0.13765092721010025} sf {mrn 21.46665419173726 mrp 0.17280432520616631} fs {mrn 5.883742571370079 mrp 0.0591423849769327}}
    inside 0.8
    outside 1.25
    ictrl_a 1e-6
    wall_s 140.67
    cpu_s 369.7
    workers 3
    runs {
        ss {
            nominal {role {} l {} valid 1 fronts 1 rising 15 cpu 21.2572 period 4.3235549095545003e-7 delay 5.4044436369431253e-8 current 2.582874361201965e-6 reason {}}
            mrn_inside {role mrn l 8.526320920778643 valid 1 fronts 1 rising 14 cpu 24.0125 period 4.492276845586e-7 delay 5.6153460569825e-8 current 2.8281014869868897e-6 reason {}}
            mrn_outside {role mrn l 13.32237643871663 valid 0 fronts 0 rising 1 cpu 3.38628 reason {dead: 1 rising edges of stage 1 after release, 7 needed}}
            mrp_inside {role mrp w 0.42 l 2.440957041191261 pass 1 reference 5.843197279343282e-7 period 5.861097769001302e-7 change 0.0030634751493503476}
            mrp_outside {role mrp w 0.42 l 3.8139953768613455 pass 0 reference 5.874582887381531e-7 period 4.2811156044516953e-7 change -0.27124773170748284}
        }
        sf {
            nominal {role {} l {} valid 1 fronts 1 rising 16 cpu 18.7918 period 4.096486991690176e-7 delay 5.12060873961272e-8 current 2.433432594883324e-6 reason {}}
            mrn_inside {role mrn l 17.173323353389808 valid 1 fronts 1 rising 13 cpu 15.3506 period 5.030980962631775e-7 delay 6.288726203289718e-8 current 2.7108510105129984e-6 reason {}}
            mrn_outside {role mrn l 26.833317739671575 valid 0 fronts 0 rising 1 cpu 2.96929 reason {dead: 1 rising edges of stage 1 after release, 7 needed}}
            mrp_inside {role mrp w 0.42 l 1.94439577596875 pass 1 reference 5.721632335483601e-7 period 5.732138061910138e-7 change 0.001836141473366748}
            mrp_outside {role mrp w 0.42 l 3.0381183999511716 pass 0 reference 5.742349774701511e-7 period 4.2280768661269946e-7 change -0.263702659710106}
        }
        fs {
            nominal {role {} l {} valid 1 fronts 1 rising 19 cpu 23.6068 period 3.410729062493106e-7 delay 4.263411328116383e-8 current 3.7079843861428502e-6 reason {}}
            mrn_inside {role mrn l 4.706994057096064 valid 1 fronts 1 rising 18 cpu 21.3885 period 3.507068309493213e-7 delay 4.3838353868665165e-8 current 4.228161990407762e-6 reason {}}
            mrn_outside {role mrn l 7.354678214212599 valid 0 fronts 0 rising 1 cpu 2.55848 reason {dead: 1 rising edges of stage 1 after release, 7 needed}}
            mrp_inside {role mrp w 0.42 l 5.6812047760848685 pass 1 reference 4.6354387502040625e-7 period 4.6954709565870996e-7 change 0.012950706420270297}
            mrp_outside {role mrp w 0.42 l 8.876882462632606 pass 0 reference 4.796590299481878e-7 period 2.1191916260981257e-7 change -0.5581879014501117}
        }
    }
}
