# Written by cedryn resetmap --check from design/reset_map.tcl; run it again after the map.
set reset_check {
    map_boundaries {ss {mrn 12.364489617151145 mrp 0.13765092721010025} sf {mrn 24.38113600163742 mrp 0.17280432520616631} fs {mrn 6.404915151468216 mrp 0.0591423849769327}}
    inside 0.8
    outside 1.25
    ictrl_a 1e-6
    wall_s 118.638
    cpu_s 359.4
    workers 4
    runs {
        ss {
            nominal {role {} l {} valid 1 fronts 1 rising 15 cpu 19.335 period 4.240481707733347e-7 delay 5.300602134666684e-8 current 2.7293996749014476e-6 reason {}}
            mrn_inside {role mrn l 9.891591693720917 valid 1 fronts 1 rising 14 cpu 16.0301 period 4.443557882957918e-7 delay 5.5544473536973975e-8 current 2.9576260382306603e-6 reason {}}
            mrn_outside {role mrn l 15.455612021438931 valid 0 fronts 0 rising 1 cpu 2.13666 reason {dead: 1 rising edges of stage 1 after release, 7 needed}}
            mrp_inside {role mrp w 0.42 l 2.440957041191261 pass 1 reference 5.81300285269171e-7 period 5.831061345343606e-7 change 0.003106568689112743}
            mrp_outside {role mrp w 0.42 l 3.8139953768613455 pass 0 reference 5.843291182236124e-7 period 4.1450653867377835e-7 change -0.29062830219055746}
        }
        sf {
            nominal {role {} l {} valid 1 fronts 1 rising 16 cpu 17.5836 period 3.940233862466574e-7 delay 4.9252923280832175e-8 current 2.5514323190625935e-6 reason {}}
            mrn_inside {role mrn l 19.504908801309938 valid 1 fronts 1 rising 12 cpu 16.232 period 5.43037718221175e-7 delay 6.787971477764687e-8 current 2.6840426393977267e-6 reason {}}
            mrn_outside {role mrn l 30.476420002046773 valid 0 fronts 0 rising 1 cpu 2.41104 reason {dead: 1 rising edges of stage 1 after release, 7 needed}}
            mrp_inside {role mrp w 0.42 l 1.94439577596875 pass 1 reference 5.666228202708543e-7 period 5.676255846414706e-7 change 0.0017697211173686167}
            mrp_outside {role mrp w 0.42 l 3.0381183999511716 pass 0 reference 5.685982992763171e-7 period 4.061564038046567e-7 change -0.28568832456658444}
        }
        fs {
            nominal {role {} l {} valid 1 fronts 1 rising 19 cpu 20.6785 period 3.325517091444831e-7 delay 4.156896364306039e-8 current 3.93577467934227e-6 reason {}}
            mrn_inside {role mrn l 5.1239321211745725 valid 1 fronts 1 rising 19 cpu 20.1291 period 3.4296083642497306e-7 delay 4.287010455312163e-8 current 4.278478452211096e-6 reason {}}
            mrn_outside {role mrn l 8.006143939335269 valid 0 fronts 0 rising 1 cpu 2.38245 reason {dead: 1 rising edges of stage 1 after release, 7 needed}}
            mrp_inside {role mrp w 0.42 l 5.6812047760848685 pass 1 reference 4.622890976134199e-7 period 4.684725092147169e-7 change 0.01337563795732799}
            mrp_outside {role mrp w 0.42 l 8.876882462632606 pass 0 reference 4.779781231284925e-7 period 1.8780666482823584e-7 change -0.607081044632353}
        }
    }
}
