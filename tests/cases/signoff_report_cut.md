| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC loop gain, probe in the unity-gain loop | at least 75 | 84.206 | dB | ss_hot | 84.206 | 87.253 | met |
| unity-gain frequency of the loop gain | at least 5 | 11.076 | MHz | ss_hot | 11.076 | 18.184 | met |
| phase margin of the loop gain | at least 60 | 73.441 | deg | ss_cold | 73.441 | 78.179 | met |
| gain margin of the loop gain | at least 10 | 16.117 | dB | ff_hot | 16.117 | 20.564 | met |
| rejection of VDD ripple at 10 kHz | at least 50 | 58.792 | dB | ff_hot | 58.792 | 70.965 | met |
| supply current, bias branch included | at most 250 | 212.87 | uA | ff_cold | 205.22 | 212.87 | met |
| a0_stretch | at least 90 | 84.206 | dB | ss_hot | 84.206 | 87.253 | missed (stretch) |
| sum of all compensation capacitors | at most 3 | 2.9869 | pF | ss_cold | 2.4456 | 2.9869 | met (stretch) |
| slower edge of a 500 mV step | at least 5 | 5.9611