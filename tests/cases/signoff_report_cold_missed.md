| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the loop gain | at least 60 | 59.9 | deg | ss_cold | 59.9 | 61.2 | missed |
| slower edge of a 500 mV step | at least 5 | 4.9 | V/us | ss_hot | 4.9 | 5.2 | missed (stretch) |
