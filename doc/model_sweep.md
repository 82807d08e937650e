Model amplitude sweep from `make sweep` (make sweep on the working tree after 9d50e8d, not committed). Figures come from the model, with parameters taken at each corner from runs of the modulator as wired.

### Tones, -3 dBFS to 0 dBFS and below (32,768 words a record)

| Level (dBFS) | SNDR tt (dB) | SNDR ss_cold (dB) | SNDR ff_hot (dB) | Swing 1 / 2 tt (V) | Swing 1 / 2 ss_cold (V) | Swing 1 / 2 ff_hot (V) | Clipped |
|---|---|---|---|---|---|---|---|
| -60 | 12.2 | 12.3 | 12.1 | 0.21 / 0.34 | 0.21 / 0.34 | 0.21 / 0.33 | no |
| -50 | 22.0 | 22.1 | 21.8 | 0.21 / 0.34 | 0.22 / 0.34 | 0.21 / 0.33 | no |
| -40 | 31.3 | 31.4 | 31.0 | 0.21 / 0.34 | 0.22 / 0.34 | 0.21 / 0.34 | no |
| -30 | 42.0 | 42.3 | 41.9 | 0.22 / 0.34 | 0.22 / 0.34 | 0.22 / 0.34 | no |
| -20 | 52.3 | 52.4 | 52.0 | 0.24 / 0.35 | 0.24 / 0.36 | 0.24 / 0.35 | no |
| -10 | 62.1 | 62.2 | 61.8 | 0.28 / 0.41 | 0.29 / 0.42 | 0.28 / 0.41 | no |
| -6 | 65.8 | 65.9 | 65.5 | 0.31 / 0.45 | 0.32 / 0.46 | 0.31 / 0.45 | no |
| -3 | 67.9 | 67.9 | 67.7 | 0.37 / 0.60 | 0.37 / 0.60 | 0.36 / 0.59 | no |
| -2 | 68.4 | 68.6 | 68.3 | 0.39 / 0.69 | 0.39 / 0.69 | 0.38 / 0.68 | no |
| -1 | 68.6 | 68.5 | 68.4 | 0.41 / 0.84 | 0.41 / 0.87 | 0.40 / 0.82 | no |
| 0 | 67.5 | 67.7 | 67.5 | 0.42 / 1.05 | 0.44 / 1.19 | 0.42 / 1.06 | no |

### DC inputs

| Input (of full scale) | Error tt (% FS) | Error ss_cold (% FS) | Error ff_hot (% FS) | Swing 1 / 2 tt (V) | Swing 1 / 2 ss_cold (V) | Swing 1 / 2 ff_hot (V) | Clipped |
|---|---|---|---|---|---|---|---|
| -1.0 | +0.05 | +0.02 | +0.02 | 0.41 / 1.01 | 0.43 / 1.17 | 0.43 / 1.16 | no |
| -0.8 | +0.04 | +0.02 | +0.01 | 0.39 / 0.72 | 0.39 / 0.73 | 0.39 / 0.70 | no |
| -0.5 | +0.03 | +0.01 | +0.01 | 0.32 / 0.45 | 0.32 / 0.46 | 0.31 / 0.45 | no |
| +0.5 | -0.02 | -0.01 | +0.00 | 0.32 / 0.46 | 0.32 / 0.45 | 0.31 / 0.45 | no |
| +0.8 | -0.03 | -0.02 | -0.00 | 0.39 / 0.73 | 0.39 / 0.72 | 0.39 / 0.70 | no |
| +1.0 | -0.04 | -0.02 | -0.00 | 0.43 / 1.16 | 0.41 / 1.03 | 0.41 / 1.03 | no |

### Spread over the tone's phase at -3 dBFS

| Corner | Long record, min to max (dB) | 4,096-cycle record, min to max (dB) |
|---|---|---|
| tt | 67.73 to 67.89 | 67.28 to 71.78 |
| ss_cold | 67.78 to 68.00 | 68.76 to 71.31 |
| ff_hot | 67.55 to 67.85 | 67.30 to 71.34 |
