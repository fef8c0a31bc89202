# amp3 sign-off figures

## 1. Run

The figures below were read by hand from `build/signoff/amp3/report.json` of one run: `signoff run signoff/amp3.toml` (signoff 1.6c) on the working tree that was committed as "amp3: CC and CD resized so the zero sits on the output pole", extracted netlist with parasitics "rc", seven corners, offset over 30 mismatch samples at tt. The verdict of that run was SIGNOFF PASS. The clean-clone CI run of that commit repeats it.

## 2. Rows

The worst corner of each row is listed in the following table.

| row | kind | limit | worst | corner | result |
|-----|------|-------|-------|--------|--------|
| a0 | binding | >= 75 dB | 84.21 dB | ss_hot | met |
| ugf | binding | >= 5 MHz | 11.08 MHz | ss_hot | met |
| pm | binding | >= 60 deg | 73.44 deg | ss_cold | met |
| gm | binding | >= 10 dB | 16.12 dB | ff_hot | met |
| psrr_10k | binding | >= 50 dB | 58.79 dB | ff_hot | met |
| idd | binding | <= 250 uA | 212.87 uA | ff_cold | met |
| a0_stretch | stretch | >= 90 dB | 84.21 dB | ss_hot | missed |
| cc_total | stretch | <= 3 pF | 2.987 pF | ss_cold | met |
| slew | stretch | >= 5 V/us | 5.96 V/us | ss_hot | met |
| offset | stretch | sigma <= 2 mV | 1.417 mV | tt, 30 samples | met |
| psrr_1meg | stretch | >= 20 dB | 26.07 dB | ss_hot | met |
| area | stretch | <= 20000 um2 | 6481 um2 | bounding box | met |

The project's own rows of the same run are listed in the following table. The settling bounds are the paper's Table 3 and are also held as goals.

| row | bound | worst | corner |
|-----|-------|-------|--------|
| ts50 | <= 93 ns | 66.06 ns | ss_hot |
| ts500 | <= 297 ns | 177.37 ns | ss_hot |
| ts50_fine | <= 1000 ns | 503.8 ns | ff_hot |
| overshoot | <= 5 % | 0.98 % | ff_hot |
| v3_low | <= 0.97 V | 0.848 V | ss_cold |
| v3_high | >= 0.21 V | 0.410 V | ff_cold |
| tail_min | >= 0.1 V | 0.233 V | ss_cold |
| vn_1k | <= 1000 nV/rtHz | 637.7 nV/rtHz | ss_hot |
| vn_int | <= 500 uV | 205.9 uV | ss_hot |
| ring_v1 | <= 1 mV | 4.1e-7 mV | ff_cold |
| ring_v2 | <= 1 mV | 1.6e-5 mV | ff_cold |
