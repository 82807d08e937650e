# fe_hd3, attempt 3: two-stage OTA

Inside a single telescopic stage the output swing is bounded by the input device and the cascode sharing the room above the peak. A second gain stage takes the output swing away from that stack, so the telescopic stage only has to move by the swing divided by the second stage's gain.

## What was changed

- The front end's telescopic stage was kept as it is and followed by an NMOS common-source stage on each side, with Miller compensation across the second stage.
- The common-mode loop was closed around both stages.

## Runs and figures

frontend_gain was run at the twelve supply and temperature points of each corner on the schematic front end, with sweeps outside CI, and the noise and the common-mode loop margin of the same circuit were read. The attempt was recorded in doc/failures.md with commit b6dad8d.

| Front end | hd3_db at ff 70 C 1.62 V, ff 70 C 1.98 V, tt 70 C 1.62 V | Noise, 10 Hz to 5 kHz | Common-mode loop |
|---|---|---|---|
| telescopic, design | -30.1, -38.9, -42.5 dB | 6.09 uVrms at tt | meets fe_cmfb_pm |
| telescopic and common-source stage | -79 to -82 dB | 6.24 uVrms | 10 deg of phase margin, 70 mV offset at ff |

The two-stage OTA meets fe_hd3 by about 30 dB with about the same noise (6.24 against 6.09 uVrms). It is not taken, for two reasons:

- The specification names a telescopic OTA for the front end, and this changes the topology.
- Its common-mode loop through both stages had 10 deg of margin, against the 45 deg that fe_cmfb_pm asks for, and it left a 70 mV output offset at ff.

A lower common mode for the whole channel was weighed as a last lever. It does not help, because the room at the top is VSG(input) less the peak whatever the common mode, and the standard-threshold pair that it would allow needs VCM at 0.47 V or lower at ss and 0 C, which puts the negative peak at 0.27 V, below the 0.40 V that the loads and cascodes need. With this attempt and the two before it, fe_hd3 is out of reach inside the specified topology.
