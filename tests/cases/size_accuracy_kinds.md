# Sizing

| row | corner | predicted | signed off | error | design target for the error |
|---|---|---|---|---|---|
| ring_current | tt | 1.803 uA | 1.910 uA | -5.6 % | |

| row | corner | predicted | signed off | error | design target for the error |
|---|---|---|---|---|---|
| ring_current | tt | 1.07 uA | 1.15 uA | -0.08 points | |
