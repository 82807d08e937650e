# Crossed corners

The locked corners pair slow transistors with a low supply and cold, and fast transistors with a high supply and heat. The crossings below take the other combinations that the specification's ranges allow (1.62 to 1.98 V, 0 to 70 C), the skewed processes sf and fs, and passives against transistors (ss with low resistors and capacitors, ff with high ones). `make crossed` runs the shortest bench of each block once at each crossing through `crossed/crossed.toml`, which CI does not run, and `tools/crossed_table.py` writes the table from that run. The rows there hold the same limits as the specification's rows and the project's own. The front end is simulated from its extracted layout, and the modulator, bias and trim DAC from their schematics. Figures in bold miss their row.

What the crossings showed:

- The front end compresses at full scale wherever its PMOS input pair has a low threshold: at every ff and fs crossing except ff at 1.98 V and 0 C, and at tt at 1.98 V and 70 C. It is the same defect that the project's row fe_hd3 holds open at the locked corners. At ff, 1.62 V, 70 C with typical passives the fundamental itself falls to 38.94 dB, below the gain row's 39 dB. Both cases are listed in signoff/pending and wait for the front end's repair.
- At sf, 1.62 V, 0 C the OTA inputs first did not reach VCM within the 1 ms power-up reset, and frontend_powerup read 14.6 ms against 10 ms. The reset switch passed VCM with about 0.7 V of VSG, and the decode of VRES left RSTB low after the reset. The reset switch is now an lvt device and the decode trips near 1 V, and the crossing reads 0.025 ms (doc/failures.md).
- Every other figure meets its row: the high-pass corner (trim codes 6 and 7), both front-end phase margins, the density error of the modulator at half of full scale, the integrators' phase margins and the bias start-up. No strobe was left undecided, and the longest decision was 6.8 ns (fs, 1.62 V, 0 C). One density run (ff, 1.62 V, 70 C, dc_input 0.5) had one BS transition at a rising CLK edge. The density runs of this record used trtol=10, under which the solution stepped across the strobe's fall in two coarse steps and the SR latch flipped. trtol is back at its default, and the same run with the default on 6d10c85 gives no late edge and a density error of 0.0488 %.

<!-- crossed-corner table: written by tools/crossed_table.py from the files of a signoff sim run -->
Figures from run: make crossed on 60b6660.

| corner | gain (dB) | fe_hd3 (dB) | highpass (Hz) | fe_loop_pm (deg) | fe_cmfb_pm (deg) | powerup_settle (ms) | density dc_input=-0.5 (%) | density dc_input=0.5 (%) | sd_loop_pm (deg) | sd_cmfb_pm (deg) | startup_time (us) | startup_current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v62_70c | 40.04 | -50.24 | 1.84 | 92.51 | 57.44 | 0 | 0.1953 | 0.293 | 68.41 | 76.16 | 6.278 | 0.5722 |
| ss_1v98_0c | 40.13 | -73.61 | 1.46 | 92.68 | 58.38 | 0 | 0.0488 | 0.293 | 70.29 | 76.33 | 2.818 | 0.4895 |
| ff_1v62_70c | **38.92 fails** | **-30.21 fails** | 1.822 | 95.51 | 58.87 | 0 | 0.293 | 0.4395 | 68.62 | 75.59 | 2.743 | 0.5326 |
| ff_1v98_0c | 40.03 | -58.3 | 2.42 | 93.12 | 59.48 | 0 | 0.293 | 0.293 | 70.36 | 76.33 | 1.708 | 0.4551 |
| tt_1v62_0c | 40.03 | -59.85 | 1.857 | 93.12 | 58.6 | 0.005 | 0.0488 | 0.293 | 68.74 | 76.29 | 4.604 | 0.4603 |
| tt_1v98_70c | 40.04 | **-49.99 fails** | 1.589 | 92.57 | 58.47 | 0 | 0.0488 | 0.0488 | 69.69 | 76.18 | 1.658 | 0.5639 |
| sf_1v62_0c | 40.09 | -76.6 | 1.711 | 92.93 | 58.47 | 0.025 | 0.0488 | 0.1953 | 70.97 | 74.82 | 4.325 | 0.4579 |
| sf_1v98_70c | 40.15 | -61.88 | 1.566 | 92.42 | 57.91 | 0 | 0.0488 | 0.0488 | 71.37 | 74.91 | 1.789 | 0.5617 |
| fs_1v62_0c | 39.78 | **-42.45 fails** | 1.131 | 93.6 | 59.12 | 0.005 | 0.0488 | 0.293 | 65.96 | 77.95 | 4.547 | 0.4627 |
| fs_1v98_70c | 39.09 | **-33.65 fails** | 1.731 | 94.77 | 59.95 | 0 | 0.0488 | 0.0488 | 67.71 | 77.49 | 1.842 | 0.5661 |
| ss_rc_low | 40.24 | -65.86 | 1.13 | 92.71 | 54.39 | 0.005 | 0.0488 | 0.1953 | 67.67 | 76.45 | 6.934 | 0.5629 |
| ff_rc_high | 39.54 | **-37.89 fails** | 1.316 | 93.67 | 62.03 | 0 | 0.0488 | 0.293 | 70.57 | 75.44 | 1.7 | 0.476 |

Figures that miss their row:

- gain at ff_1v62_70c: 38.92 dB
- fe_hd3 at ff_1v62_70c: -30.21 dB
- fe_hd3 at tt_1v98_70c: -49.99 dB
- fe_hd3 at fs_1v62_0c: -42.45 dB
- fe_hd3 at fs_1v98_70c: -33.65 dB
- fe_hd3 at ff_rc_high: -37.89 dB
<!-- end of results table -->
