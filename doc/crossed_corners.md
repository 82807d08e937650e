# Crossed corners

The locked corners pair slow transistors with a low supply and cold, and fast transistors with a high supply and heat. The crossings below take the other combinations that the specification's ranges allow (1.62 to 1.98 V, 0 to 70 C), the skewed processes sf and fs, and passives against transistors (ss with low resistors and capacitors, ff with high ones). `make crossed` runs the shortest bench of each block once at each crossing through `crossed/crossed.toml`, which CI does not run, and `tools/crossed_table.py` writes the table from that run. The rows there hold the same limits as the specification's rows and the project's own. The front end is simulated from its extracted layout, and the modulator, bias and trim DAC from their schematics. Figures in bold miss their row.

What the crossings showed:

- The front end compresses at full scale where its PMOS input pair has a low threshold and the supply is low or the temperature high: at ff, 1.62 V, 70 C (-32.6 dB), at fs, 1.62 V, 0 C (-43.6 dB) and at ff with high passives (-41.3 dB), against the -50 dB of fe_hd3. tt at 1.98 V and 70 C and ss at 1.62 V and 70 C meet it by 0.3 dB or less. It is the same defect that the project's row fe_hd3 holds open at the locked corners, and these three crossings are listed in signoff/pending with it.
- In the record before this one (make crossed on 60b6660) the front-end benches held the modulator in P2, so the front end drove no sampling capacitor. fe_hd3 then missed at five crossings, and at ff, 1.62 V, 70 C with typical passives the fundamental fell to 38.94 dB, below the gain row's 39 dB. With integrator 1's sampling capacitors on the outputs, as in use, that gain is 39.11 dB. The figure stands so close to its limit because of the same compression.
- At sf, 1.62 V, 0 C the OTA inputs first did not reach VCM within the 1 ms power-up reset, and frontend_powerup read 14.6 ms against 10 ms. The reset switch passed VCM with about 0.7 V of VSG, and the decode of VRES left RSTB low after the reset. The reset switch is now an lvt device and the decode trips near 1 V, and the crossing reads 0.02 ms (doc/failures.md).
- Every other figure meets its row: the high-pass corner, both front-end phase margins (fe_cmfb_pm 53.2 deg at worst, with low passives), the density error of the modulator at half of full scale, the integrators' phase margins and the bias start-up. The 24 density runs had no BS transition at a rising CLK edge and no undecided strobe, and the longest decision was 7.6 ns (fs, 1.62 V, 0 C). In the record on 60b6660, whose density runs used trtol=10, one run (ff, 1.62 V, 70 C, dc_input 0.5) had one BS transition at a rising CLK edge (doc/failures.md).

<!-- crossed-corner table: written by tools/crossed_table.py from the files of a signoff sim run -->
Figures from run: make crossed on f249d79, 2026-12-21.

| corner | gain (dB) | fe_hd3 (dB) | highpass (Hz) | fe_loop_pm (deg) | fe_cmfb_pm (deg) | powerup_settle (ms) | density dc_input=-0.5 (%) | density dc_input=0.5 (%) | sd_loop_pm (deg) | sd_cmfb_pm (deg) | startup_time (us) | startup_current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v62_70c | 40.04 | -50.27 | 1.838 | 92.5 | 56.1 | 0 | 0.0488 | 0.293 | 68.41 | 76.16 | 6.278 | 0.5722 |
| ss_1v98_0c | 40.13 | -73.79 | 1.452 | 92.65 | 57.05 | 0 | 0.0488 | 0.0488 | 70.29 | 76.33 | 2.818 | 0.4895 |
| ff_1v62_70c | 39.11 | **-32.62 fails** | 1.805 | 95.24 | 57.93 | 0 | 0.1953 | 0.0488 | 68.62 | 75.59 | 2.743 | 0.5326 |
| ff_1v98_0c | 40.03 | -58.49 | 2.416 | 93.11 | 58.14 | 0 | 0.0488 | 0.293 | 70.36 | 76.33 | 1.708 | 0.4551 |
| tt_1v62_0c | 40.02 | -59.85 | 1.851 | 93.09 | 57.28 | 0.005 | 0.293 | 0.0488 | 68.74 | 76.29 | 4.604 | 0.4603 |
| tt_1v98_70c | 40.04 | -50.26 | 1.606 | 92.58 | 57.16 | 0 | 0.293 | 0.1953 | 69.69 | 76.18 | 1.658 | 0.5639 |
| sf_1v62_0c | 40.09 | -76.71 | 1.71 | 92.91 | 57.05 | 0.02 | 0.0488 | 0.293 | 70.97 | 74.82 | 4.325 | 0.4579 |
| sf_1v98_70c | 40.15 | -61.92 | 1.56 | 92.39 | 56.52 | 0 | 0.293 | 0.1953 | 71.37 | 74.91 | 1.789 | 0.5617 |
| fs_1v62_0c | 39.8 | **-43.62 fails** | 1.123 | 93.57 | 57.95 | 0.005 | 0.0488 | 0.1953 | 65.96 | 77.95 | 4.547 | 0.4627 |
| fs_1v98_70c | 39.65 | -55.3 | 1.701 | 94.22 | 62.87 | 0 | 0.293 | 0.0488 | 67.71 | 77.49 | 1.842 | 0.5661 |
| ss_rc_low | 40.24 | -65.84 | 1.126 | 92.69 | 53.16 | 0.005 | 0.293 | 0.1953 | 67.67 | 76.45 | 6.934 | 0.5629 |
| ff_rc_high | 39.63 | **-41.27 fails** | 1.292 | 93.54 | 60.86 | 0 | 0.0488 | 0.1953 | 70.57 | 75.44 | 1.7 | 0.476 |

Figures that miss their row:

- fe_hd3 at ff_1v62_70c: -32.62 dB
- fe_hd3 at fs_1v62_0c: -43.62 dB
- fe_hd3 at ff_rc_high: -41.27 dB
<!-- end of results table -->
