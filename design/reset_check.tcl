# Written by cedryn resetmap --check from design/reset_map.tcl; run it again after the map.
set reset_check {
    map_boundaries {ss {mrn 12.364489617151145 mrp 4.61314082461645} sf {mrn 24.38113600163742 mrp 3.6108538958927556} fs {mrn 6.404915151468216 mrp 12.468147875648292}}
    inside 0.8
    outside 1.25
    ictrl_a 1e-6
    wall_s 144.879
    cpu_s 254.6
    workers 3
    runs {
        ss {
            nominal {role {} l {} valid 1 fronts 1 rising 15 cpu 13.8105 period 4.240481707733347e-7 delay 5.300602134666684e-8 current 2.7293996749014476e-6 reason {}}
            mrn_inside {role mrn l 9.891591693720917 valid 1 fronts 1 rising 14 cpu 14.0111 period 4.443557882957918e-7 delay 5.5544473536973975e-8 current 2.9576260382306603e-6 reason {}}
            mrn_outside {role mrn l 15.455612021438931 valid 0 fronts 0 rising 1 cpu 1.8048 reason {dead: 1 rising edges of stage 1 after release, 7 needed}}
            mrp_inside {role mrp l 3.6905126596931606 valid 1 fronts 1 rising 18 cpu 17.4205 period 3.5992587028517113e-7 delay 4.499073378564639e-8 current 3.110835256057351e-6 reason {}}
            mrp_outside {role mrp l 5.766426030770563 valid 1 fronts 1 rising 49 cpu 40.6264 period 1.4414623602505943e-7 delay 1.8018279503132428e-8 current 5.204411813160688e-6 reason {}}
        }
        sf {
            nominal {role {} l {} valid 1 fronts 1 rising 16 cpu 17.4582 period 3.940233862466574e-7 delay 4.9252923280832175e-8 current 2.5514323190625935e-6 reason {}}
            mrn_inside {role mrn l 19.504908801309938 valid 1 fronts 1 rising 12 cpu 12.5996 period 5.43037718221175e-7 delay 6.787971477764687e-8 current 2.6840426393977267e-6 reason {}}
            mrn_outside {role mrn l 30.476420002046773 valid 0 fronts 0 rising 1 cpu 2.07351 reason {dead: 1 rising edges of stage 1 after release, 7 needed}}
            mrp_inside {role mrp l 2.888683116714205 valid 1 fronts 1 rising 26 cpu 21.4152 period 2.471778139277667e-7 delay 3.089722674097084e-8 current 3.0282638000602476e-6 reason {}}
            mrp_outside {role mrp l 4.513567369865944 valid 1 fronts 1 rising 52 cpu 36.9161 period 1.1675371524368546e-7 delay 1.4594214405460683e-8 current 4.458174942721248e-6 reason {}}
        }
        fs {
            nominal {role {} l {} valid 1 fronts 1 rising 19 cpu 15.9005 period 3.325517091444831e-7 delay 4.156896364306039e-8 current 3.93577467934227e-6 reason {}}
            mrn_inside {role mrn l 5.1239321211745725 valid 1 fronts 1 rising 19 cpu 16.4169 period 3.4296083642497306e-7 delay 4.287010455312163e-8 current 4.278478452211096e-6 reason {}}
            mrn_outside {role mrn l 8.006143939335269 valid 0 fronts 0 rising 1 cpu 2.16834 reason {dead: 1 rising edges of stage 1 after release, 7 needed}}
            mrp_inside {role mrp l 9.974518300518634 valid 1 fronts 1 rising 25 cpu 18.7062 period 2.534687491325143e-7 delay 3.168359364156429e-8 current 7.4998620448729165e-6 reason {}}
            mrp_outside {role mrp l 15.585184844560365 valid 1 fronts 1 rising 30 cpu 23.3106 period 2.0397011423500353e-7 delay 2.549626427937544e-8 current 1.0555773994811083e-5 reason {}}
        }
    }
}
