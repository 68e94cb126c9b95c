# Sizing

| row | corner | predicted | signed off | error | design target for the error |
|---|---|---|---|---|---|
| tuning_ratio | tt | 48.11 | 47.21 | +1.9 % | |
| tuning_ratio | ss | 66.32 | 63.16 | about five % | |
