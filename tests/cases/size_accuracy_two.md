# Sizing

| row | corner | predicted | signed off | error | design target for the error |
|---|---|---|---|---|---|
| tuning_ratio | ss | 66.32 | 63.16 | +5.0 % | |
| supply_sensitivity | ss | 4.70 % | 5.59 % | -0.89 points | 2 points |

## A candidate

| row | corner | predicted | signed off | error | design target for the error |
|---|---|---|---|---|---|
| tuning_ratio | ss | 61.27 | 39.66 | +54.5 % | |
| supply_sensitivity | ss | 6.42 % | 10.52 % | -0.20 points | |
