| Row | Limit | Worst |
|---|---|---|
| Gain | 19.7 |
