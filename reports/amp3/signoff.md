# amp3 sign-off figures

## 1. Run

The figures below were read from `build/signoff/amp3/report.json` of one run: `.ci/run` with an empty HOME on a clean clone of main at commit 15bfd4d, `signoff run signoff/amp3.toml` (signoff 1.6c), extracted netlist with parasitics "rc", seven corners. The verdict of that run was SIGNOFF PASS. The cell amp3 has not changed since commit 2f43bc4, whose sign-off run gave the same figures. This file is written by hand from that report.

## 2. Rows

The worst corner of each row is listed in the following table.

| row | kind | limit | worst | corner | result |
|-----|------|-------|-------|--------|--------|
| a0 | binding | >= 75 dB | 84.21 dB | ss_hot | met |
| ugf | binding | >= 5 MHz | 10.91 MHz | ss_hot | met |
| pm | binding | >= 60 deg | 71.91 deg | ss_cold | met |
| gm | binding | >= 10 dB | 17.51 dB | ff_hot | met |
| psrr_10k | binding | >= 50 dB | 58.63 dB | ff_hot | met |
| idd | binding | <= 250 uA | 212.73 uA | ff_cold | met |
| a0_stretch | stretch | >= 90 dB | 84.21 dB | ss_hot | missed |
| psrr_1meg | stretch | >= 20 dB | 23.62 dB | ss_hot | met |
| area | stretch | <= 20000 um2 | 7556 um2 | bounding box | met |
| cc_total | stretch | <= 3 pF | not measured | | the comp bench is not written |
| slew | stretch | >= 5 V/us | not measured | | the step bench is not written |
| offset | stretch | sigma <= 2 mV | not measured | | the offset bench is not written |

The ring figures of the project's own configuration were 2.7e-7 mV on V1 and 9.8e-6 mV on V2 at ff_cold, against goals of 1 mV.
