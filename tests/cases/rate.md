# Results of `make rate`

| rate | count_loss_pct | baseline_shift_mv |
|---|---|---|
| 1e5 | 0.4 | 0.02 |
| 2e6 | 7.9 | 0.31 |
| 4e6 | 15.2 | 0.66 |

Every row is printed.
