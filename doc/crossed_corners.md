# Crossed corners

The locked corners pair slow transistors with a low supply and cold, and fast transistors with a high supply and heat. The crossings below take the other combinations that the specification's ranges allow (1.62 to 1.98 V, 0 to 70 C), the skewed processes sf and fs, and passives against transistors (ss with low resistors and capacitors, ff with high ones). `make crossed` runs the shortest bench of each block once at each crossing through `crossed/crossed.toml`, which CI does not run, and `tools/crossed_table.py` writes the table from that run. The rows there hold the same limits as the specification's rows and the project's own. The front end is simulated from its extracted layout, and the modulator, bias and trim DAC from their schematics. Figures in bold miss their row.

What the crossings showed:

- The front end compresses at full scale wherever its PMOS input pair has a low threshold: at every ff and fs crossing except ff at 1.98 V and 0 C, and at tt at 1.98 V and 70 C. It is the same defect that the project's row fe_hd3 holds open at the locked corners. At ff, 1.62 V, 70 C with typical passives the fundamental itself falls to 38.94 dB, below the gain row's 39 dB. Both cases are listed in signoff/pending and wait for the front end's repair.
- At sf, 1.62 V, 0 C the OTA inputs do not reach VCM within the 1 ms power-up reset, and frontend_powerup reads 14.6 ms against 10 ms. The reset switch and the elements pass VCM with their gates at 0 V, which leaves them about 0.7 V of VSG, and the decode of VRES leaves RSTB low after the reset there. It is listed in signoff/pending.
- Every other figure meets its row: the high-pass corner (trim codes 6 and 7), both front-end phase margins, the density error of the modulator at half of full scale, the integrators' phase margins and the bias start-up. Every density run had no late BS edge and no strobe left undecided, and the longest decision was 7.1 ns (fs, 1.62 V, 0 C).

<!-- crossed-corner table: written by tools/crossed_table.py from the files of a signoff sim run -->
Figures from run: signoff sim of crossed/crossed.toml, the benches of make crossed, on commit 4fa5c66, 2026-12-21; front end from its extracted layout, other blocks from their schematics.

| corner | gain (dB) | fe_hd3 (dB) | highpass (Hz) | fe_loop_pm (deg) | fe_cmfb_pm (deg) | powerup_settle (ms) | density dc_input=-0.5 (%) | density dc_input=0.5 (%) | sd_loop_pm (deg) | sd_cmfb_pm (deg) | startup_time (us) | startup_current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v62_70c | 40.06 | -50.13 | 1.942 | 92.51 | 57.45 | 0.385 | 0.0488 | 0.0488 | 68.41 | 76.16 | 6.278 | 0.5722 |
| ss_1v98_0c | 40.14 | -73.64 | 1.451 | 92.66 | 58.38 | 0.865 | 0.1953 | 0.0488 | 70.29 | 76.33 | 2.818 | 0.4895 |
| ff_1v62_70c | **38.94 fails** | **-30.14 fails** | 1.921 | 95.53 | 58.87 | 0.145 | 0.0488 | 0.1953 | 68.62 | 75.59 | 2.743 | 0.5326 |
| ff_1v98_0c | 40.05 | -58.26 | 2.415 | 93.11 | 59.48 | 0.88 | 0.293 | 0.0488 | 70.36 | 76.33 | 1.708 | 0.4551 |
| tt_1v62_0c | 40.05 | -59.72 | 1.845 | 93.09 | 58.6 | 0.88 | 0.0488 | 0.1953 | 68.74 | 76.29 | 4.604 | 0.4603 |
| tt_1v98_70c | 40.05 | **-49.9 fails** | 1.726 | 92.6 | 58.47 | 0.25 | 0.1953 | 0.293 | 69.69 | 76.18 | 1.658 | 0.5639 |
| sf_1v62_0c | 40.11 | -76.32 | 1.706 | 92.92 | 58.47 | **14.55 fails** | 0.1953 | 0.293 | 70.97 | 74.82 | 4.325 | 0.4579 |
| sf_1v98_70c | 40.16 | -61.85 | 1.668 | 92.41 | 57.91 | 0.83 | 0.1953 | 0.0488 | 71.37 | 74.91 | 1.789 | 0.5617 |
| fs_1v62_0c | 39.81 | **-42.33 fails** | 1.13 | 93.58 | 59.12 | 0.79 | 0.293 | 0.293 | 65.96 | 77.95 | 4.547 | 0.4627 |
| fs_1v98_70c | 39.11 | **-33.62 fails** | 1.835 | 94.79 | 59.95 | 0.05 | 0.293 | 0.0488 | 67.71 | 77.49 | 1.842 | 0.5661 |
| ss_rc_low | 40.26 | -65.86 | 1.12 | 92.68 | 54.39 | 0.87 | 0.293 | 0.0488 | 67.67 | 76.45 | 6.934 | 0.5629 |
| ff_rc_high | 39.56 | **-37.77 fails** | 1.426 | 93.7 | 62.04 | 0.175 | 0.293 | 0.0488 | 70.57 | 75.44 | 1.7 | 0.476 |

Figures that miss their row:

- gain at ff_1v62_70c: 38.94 dB
- fe_hd3 at ff_1v62_70c: -30.14 dB
- fe_hd3 at tt_1v98_70c: -49.9 dB
- powerup_settle at sf_1v62_0c: 14.55 ms
- fe_hd3 at fs_1v62_0c: -42.33 dB
- fe_hd3 at fs_1v98_70c: -33.62 dB
- fe_hd3 at ff_rc_high: -37.77 dB
<!-- end of results table -->
