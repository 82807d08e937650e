Model amplitude sweep from `make sweep` (make sweep on the working tree after e8f1fff). Figures come from the model, with parameters taken at each corner from runs of the modulator as wired.

Each swing is the largest magnitude of an integrator's differential output at the end of P1 over the record. The window in brackets after it is the range of that output over which the integrator's equation was fitted in the corner's parameter run, and the model is trusted only inside it. A point lies outside the fitted range when either swing exceeds its own window.

Tones leave the windows at -1 dBFS (tt, ss_cold) and at 0 dBFS (every corner). DC inputs leave the windows at -1.2, -1.1, -1.0, +1.0, +1.1 and +1.2 of full scale (every corner).

### Tones, -3 dBFS to 0 dBFS and below (32,768 words a record)

| Level (dBFS) | SNDR tt (dB) | SNDR ss_cold (dB) | SNDR ff_hot (dB) | Swing 1 / 2 (window) tt (V) | Swing 1 / 2 (window) ss_cold (V) | Swing 1 / 2 (window) ff_hot (V) | Clipped | Outside window |
|---|---|---|---|---|---|---|---|---|
| -60 | 12.3 | 12.4 | 11.9 | 0.212 / 0.334 (0.713 / 0.784) | 0.215 / 0.334 (0.719 / 0.824) | 0.210 / 0.333 (0.973 / 0.963) | no | no |
| -50 | 21.9 | 22.1 | 21.8 | 0.213 / 0.334 (0.713 / 0.784) | 0.215 / 0.335 (0.719 / 0.824) | 0.210 / 0.333 (0.973 / 0.963) | no | no |
| -40 | 31.2 | 31.3 | 31.1 | 0.214 / 0.336 (0.713 / 0.784) | 0.217 / 0.336 (0.719 / 0.824) | 0.212 / 0.334 (0.973 / 0.963) | no | no |
| -30 | 42.2 | 42.2 | 41.9 | 0.221 / 0.340 (0.713 / 0.784) | 0.224 / 0.340 (0.719 / 0.824) | 0.219 / 0.339 (0.973 / 0.963) | no | no |
| -20 | 52.2 | 52.3 | 51.9 | 0.242 / 0.354 (0.713 / 0.784) | 0.245 / 0.352 (0.719 / 0.824) | 0.239 / 0.352 (0.973 / 0.963) | no | no |
| -10 | 62.0 | 62.2 | 61.8 | 0.287 / 0.419 (0.713 / 0.784) | 0.288 / 0.418 (0.719 / 0.824) | 0.275 / 0.400 (0.973 / 0.963) | no | no |
| -6 | 65.8 | 65.8 | 65.5 | 0.315 / 0.452 (0.713 / 0.784) | 0.319 / 0.455 (0.719 / 0.824) | 0.313 / 0.448 (0.973 / 0.963) | no | no |
| -3 | 67.9 | 67.9 | 67.7 | 0.366 / 0.597 (0.713 / 0.784) | 0.369 / 0.600 (0.719 / 0.824) | 0.364 / 0.591 (0.973 / 0.963) | no | no |
| -2 | 68.6 | 68.6 | 68.5 | 0.387 / 0.695 (0.713 / 0.784) | 0.388 / 0.692 (0.719 / 0.824) | 0.383 / 0.683 (0.973 / 0.963) | no | no |
| -1 | 68.9 | 68.8 | 68.9 | 0.408 / 0.862 (0.713 / 0.784) | 0.413 / 0.876 (0.719 / 0.824) | 0.406 / 0.855 (0.973 / 0.963) | no | tt, ss_cold |
| 0 | 68.6 | 68.1 | 68.1 | 0.413 / 1.033 (0.713 / 0.784) | 0.421 / 1.008 (0.719 / 0.824) | 0.419 / 1.070 (0.973 / 0.963) | no | tt, ss_cold, ff_hot |

### DC inputs

| Input (of full scale) | Error tt (% FS) | Error ss_cold (% FS) | Error ff_hot (% FS) | Swing 1 / 2 (window) tt (V) | Swing 1 / 2 (window) ss_cold (V) | Swing 1 / 2 (window) ff_hot (V) | Clipped | Outside window |
|---|---|---|---|---|---|---|---|---|
| -1.2 | +0.06 | +0.04 | +0.02 | 0.440 / 1.580 (0.713 / 0.784) | 0.496 / 1.515 (0.719 / 0.824) | 0.487 / 1.621 (0.973 / 0.963) | tt, ss_cold, ff_hot | tt, ss_cold, ff_hot |
| -1.1 | +0.05 | +0.03 | +0.02 | 0.399 / 1.203 (0.713 / 0.784) | 0.465 / 1.515 (0.719 / 0.824) | 0.457 / 1.621 (0.973 / 0.963) | ss_cold, ff_hot | tt, ss_cold, ff_hot |
| -1.0 | +0.04 | +0.02 | +0.01 | 0.412 / 1.022 (0.713 / 0.784) | 0.434 / 1.177 (0.719 / 0.824) | 0.427 / 1.135 (0.973 / 0.963) | no | tt, ss_cold, ff_hot |
| -0.8 | +0.02 | +0.01 | +0.00 | 0.388 / 0.702 (0.713 / 0.784) | 0.394 / 0.726 (0.719 / 0.824) | 0.386 / 0.696 (0.973 / 0.963) | no | no |
| -0.5 | +0.01 | +0.00 | -0.00 | 0.314 / 0.450 (0.713 / 0.784) | 0.317 / 0.450 (0.719 / 0.824) | 0.312 / 0.447 (0.973 / 0.963) | no | no |
| +0.5 | +0.00 | +0.00 | +0.01 | 0.315 / 0.451 (0.713 / 0.784) | 0.317 / 0.449 (0.719 / 0.824) | 0.313 / 0.449 (0.973 / 0.963) | no | no |
| +0.8 | -0.01 | -0.01 | +0.01 | 0.392 / 0.724 (0.713 / 0.784) | 0.394 / 0.730 (0.719 / 0.824) | 0.386 / 0.698 (0.973 / 0.963) | no | no |
| +1.0 | -0.03 | -0.02 | +0.00 | 0.430 / 1.163 (0.713 / 0.784) | 0.427 / 1.125 (0.719 / 0.824) | 0.413 / 1.035 (0.973 / 0.963) | no | tt, ss_cold, ff_hot |
| +1.1 | -0.04 | -0.02 | -0.00 | 0.460 / 1.577 (0.713 / 0.784) | 0.405 / 1.259 (0.719 / 0.824) | 0.403 / 1.255 (0.973 / 0.963) | tt | tt, ss_cold, ff_hot |
| +1.2 | -0.05 | -0.03 | -0.01 | 0.491 / 1.577 (0.713 / 0.784) | 0.443 / 1.513 (0.719 / 0.824) | 0.441 / 1.623 (0.973 / 0.963) | tt, ss_cold, ff_hot | tt, ss_cold, ff_hot |

### Spread over the tone's phase at -3 dBFS

| Corner | Long record, min to max (dB) | 4,096-cycle record, min to max (dB) |
|---|---|---|
| tt | 67.87 to 68.12 | 68.21 to 70.25 |
| ss_cold | 67.90 to 68.02 | 67.94 to 69.78 |
| ff_hot | 67.64 to 67.92 | 68.11 to 72.41 |
