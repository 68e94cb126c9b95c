# Written by cedryn resetmap --check from design/reset_map.tcl; run it again after the map.
set reset_check {
    map_boundaries {ss {mrn 10.657901150973304 mrp 0.14689286561652265} sf {mrn 21.46665419173726 mrp 0.18440647683919645} fs {mrn 5.883742571370079 mrp 0.06311322840126692}}
    inside 0.8
    outside 1.25
    ictrl_a 1e-6
    wall_s 281.597
    cpu_s 1044.3
    workers 5
    runs {
        ss {
            nominal {role {} l {} valid 1 fronts 1 rising 13 cpu 54.1011 period 5.362197290725497e-7 delay 6.702746613406871e-8 current 2.5278694285650638e-6 reason {}}
            mrn_inside {role mrn l 8.526320920778643 valid 1 fronts 1 rising 13 cpu 53.6272 period 5.558803045627943e-7 delay 6.948503807034928e-8 current 2.71903062328753e-6 reason {}}
            mrn_outside {role mrn l 13.32237643871663 valid 0 fronts 0 rising 1 cpu 8.1182 reason {dead: 1 rising edges of stage 1 after release, 7 needed}}
            mrp_inside {role mrp w 0.42 l 2.287381341427152 pass 1 reference 6.868312034612512e-7 period 6.885617474743139e-7 change 0.0025196059881114063}
            mrp_outside {role mrp w 0.42 l 3.574033345979925 pass 0 reference 6.893044513704779e-7 period 4.884613559515713e-7 change -0.29137066360095243}
        }
        sf {
            nominal {role {} l {} valid 1 fronts 1 rising 14 cpu 59.5955 period 5.027210245949754e-7 delay 6.284012807437193e-8 current 2.396434610348358e-6 reason {}}
            mrn_inside {role mrn l 17.173323353389808 valid 1 fronts 1 rising 13 cpu 55.6668 period 5.761059186988213e-7 delay 7.201323983735266e-8 current 2.693117724141412e-6 reason {}}
            mrn_outside {role mrn l 26.833317739671575 valid 0 fronts 0 rising 1 cpu 7.84137 reason {dead: 1 rising edges of stage 1 after release, 7 needed}}
            mrp_inside {role mrp w 0.42 l 1.8220618156107067 pass 1 reference 6.613805780665346e-7 period 6.624295467888866e-7 change 0.0015860289175990694}
            mrp_outside {role mrp w 0.42 l 2.846971586891729 pass 0 reference 6.629969095267698e-7 period 4.5418127646472445e-7 change -0.3149571741006947}
        }
        fs {
            nominal {role {} l {} valid 1 fronts 1 rising 17 cpu 66.126 period 4.142125884028365e-7 delay 5.177657355035456e-8 current 3.562077361539075e-6 reason {}}
            mrn_inside {role mrn l 4.706994057096064 valid 1 fronts 1 rising 17 cpu 63.6584 period 4.2586807872578934e-7 delay 5.323350984072367e-8 current 3.985764816682904e-6 reason {}}
            mrn_outside {role mrn l 7.354678214212599 valid 0 fronts 0 rising 1 cpu 8.46574 reason {dead: 1 rising edges of stage 1 after release, 7 needed}}
            mrp_inside {role mrp w 0.42 l 5.323765057045557 pass 1 reference 5.35464390210989e-7 period 5.413267954574177e-7 change 0.010948263514066303}
            mrp_outside {role mrp w 0.42 l 8.318382901633681 pass 0 reference 5.500938159245684e-7 period 3.932079480510233e-7 change -0.2851983849515918}
        }
    }
}
