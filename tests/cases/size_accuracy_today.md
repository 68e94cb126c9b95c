# Sizing

| row | corner | predicted | signed off | error | design target for the error |
|---|---|---|---|---|---|
| stage delay at Ictrl,min | tt | 2562.4 ns | 2608.3 ns | -1.8 % | 10 % |
| stage delay at the 1 MHz current | tt | 127.10 ns | 125.01 ns | +1.7 % | 10 % |
| stage delay at Ictrl,max | tt | 54.48 ns | 55.25 ns | -1.4 % | 10 % |
| stage delay at Ictrl,min | ss | 4786.1 ns | 4830.2 ns | -0.9 % | 10 % |
| stage delay at the 1 MHz current | ss | 124.77 ns | 125.31 ns | -0.4 % | 10 % |
| stage delay at Ictrl,max | ss | 72.84 ns | 76.47 ns | -4.7 % | 10 % |
| stage delay at Ictrl,min | ff | 1269.6 ns | 1210.3 ns | +4.9 % | 10 % |
| stage delay at the 1 MHz current | ff | 128.57 ns | 125.05 ns | +2.8 % | 10 % |
| stage delay at Ictrl,max | ff | 45.53 ns | 44.47 ns | +2.4 % | 10 % |
| 1 MHz control current | tt | 341.0 nA | 334.0 nA | +2.1 % | |
| 1 MHz control current | ss | 503.3 nA | 504.4 nA | -0.2 % | |
| 1 MHz control current | ff | 222.4 nA | 213.5 nA | +4.2 % | |
| tuning_ratio | tt | 48.11 | 47.21 | +1.9 % | |
| tuning_ratio | ss | 66.32 | 63.16 | +5.0 % | |
| tuning_ratio | ff | 29.17 | 27.22 | +7.2 % | |
| supply_sensitivity | tt | 0.69 % | 1.20 % | -0.52 points | 2 points |
| supply_sensitivity | ss | 4.70 % | 5.59 % | -0.89 points | 2 points |
| supply_sensitivity | ff | 0.91 % | 0.26 % | +0.65 points | 2 points |
| ring_current | tt | 1.803 uA | 1.910 uA | -5.6 % | 15 % |
| ring_current | ss | 1.500 uA | 1.619 uA | -7.3 % | 15 % |
| ring_current | ff | 3.296 uA | 3.466 uA | -4.9 % | 15 % |
| net leakage onto QB, share of Ictrl,min | ff | 6.07 % | 6.06 % | +0.01 points | |
| net leakage into Q, share of Ictrl,min | ff | 6.60 % | 6.61 % | -0.01 points | |
| MRN margin | ss | 35.3 | 35.0 | +0.9 % | |
| MRN margin | sf | 69.7 | 60.9 | +14.4 % | |
| MRN margin | fs | 18.3 | 18.3 | 0.0 % | |
| MRP margin under the 2 % period rule | ss | 1.53 | no sign-off figure | | |
| MRP margin under the 2 % period rule | sf | 1.22 | no sign-off figure | | |
| MRP margin under the 2 % period rule | fs | 3.55 | no sign-off figure | | |
| stage_area | | 449.49 um2 | 449.49 um2 | 0.0 % | 2 % |
| delay_tempco | tt | 1977 ppm/C | 2189 ppm/C | -9.7 % | |
