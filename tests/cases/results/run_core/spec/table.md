| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator delay on the extracted core | at most 2.5 | 2.3097 | ns | ss | 1.564 | 2.3097 | met |
