# fe_hd3, attempt 2: higher current density in the input pair

The room above the positive full-scale peak is VSG(input) less the 0.2 V peak, so a larger VSG in the input pair raises the headroom directly. This attempt raised VSG by running the pfet_01v8_lvt input pair at a higher current density.

## What was changed

- The input pair XM1 and XM2 went from 48/2 (96 um2, chosen for flicker noise) to 24/4 and then to 12/8.
- Twice the OTA current was also tried, to win back the transconductance that the smaller W/L loses.

## Runs and figures

frontend_gain was run at the twelve supply and temperature points of each corner on the schematic front end, with sweeps of the sizes outside CI, and the input-referred noise of each size was read. The attempt was recorded in doc/failures.md with commit b6dad8d.

| Input pair | hd3_db | Noise, 10 Hz to 5 kHz | Limits |
|---|---|---|---|
| 48/2, design | -30.1 dB at ff, 70 C, 1.62 V | 6.09 uVrms at tt | -50 dB, 7 uVrms |
| 24/4 | -42.5 dB | 8.5 uVrms | -50 dB, 7 uVrms |
| 12/8 | -53 dB | 15 uVrms | -50 dB, 7 uVrms |

A lower W/L moves the pair from weak toward moderate inversion. Its gm per unit current falls, and the noise of the NMOS loads, referred to the input, then dominates. The 12/8 pair meets fe_hd3 but misses the noise row by a factor of two, and twice the OTA current did not close the gap. The design kept 48/2.
