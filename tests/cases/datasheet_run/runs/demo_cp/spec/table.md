| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| up less down current over their mean | at least -4, at most 4 | -2.963 | % | ff | -2.963 | -2.743 | met |
