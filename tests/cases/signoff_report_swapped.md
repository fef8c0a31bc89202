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
| slower edge of a 500 mV step | at least 5 | 5.9611 | V/us | ss_hot | 5.9611 | 7.1412 | met (stretch) |
| input offset, 30 mismatch samples | at most 2 | 1.4171 | mV | tt, sigma of 30 samples | 1.4171 | 1.4171 | met (stretch) |
| rejection of VDD ripple at 1 MHz | at least 20 | 26.07 | dB | ss_hot | 26.07 | 33.65 | met (stretch) |
| layout area, 0.02 mm2 | at most 20000 | 6480.9 | um2 | the bounding box of amp3 | 6480.9 | 6480.9 | met (stretch) |
| inner-loop ringing on V1, 1.5 to 2 us after a 1 mV kick | at most 1 | 4.106e-07 | mV | ff_cold | 1.8918e-07 | 4.106e-07 | met (stretch) |
| inner-loop ringing on V2, 1.5 to 2 us after a 1 mV kick | at most 1 | 1.6179e-05 | mV | ff_cold | 6.1874e-06 | 1.6179e-05 | met (stretch) |
| 0.1 % settling of the 50 mV follower step, own bound | at most 1000 | 503.84 | ns | ff_hot | 68.928 | 503.84 | met (stretch) |
| 1 % settling of the 500 mV inverting step | at most 297 | 177.37 | ns | ss_hot | 83.561 | 177.37 | met (stretch) |
| 1 % settling of the 50 mV follower step | at most 93 | 66.056 | ns | ss_hot | 41.104 | 66.056 | met (stretch) |
| greatest overshoot over the four edges, own bound | at most 5 | 0.97865 | % | ff_hot | 2.8268e-07 | 0.97865 | met (stretch) |
| V3 with OUT at 0.35 V, under VDD less M9's VDSsat and 50 mV at tt | at most 0.97 | 0.84807 | V | ss_cold | 0.79472 | 0.84807 | met (stretch) |
| V3 with OUT at 0.85 V, over M12's VDSsat and 50 mV at tt | at least 0.21 | 0.41028 | V | ff_cold | 0.41028 | 0.45581 | met (stretch) |
| least tail voltage of the inverting stage's input pair, own bound | at least 0.1 | 0.23341 | V | ss_cold | 0.23341 | 0.38703 | met (stretch) |
| input noise density at 1 kHz, own bound | at most 1000 | 637.67 | nV/rtHz | ss_hot | 365.89 | 637.67 | met (stretch) |
| input noise from 10 Hz to 10 MHz, own bound | at most 500 | 205.85 | uV | ss_hot | 111.82 | 205.85 | met (stretch) |
