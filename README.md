# anadem-channel

anadem-channel is one neural recording channel for a cortical probe chip, built on SKY130 1.8 V devices. A capacitive-feedback front end amplifies the differential electrode signal by 100 (40 dB), and a second-order switched-capacitor delta-sigma modulator clocked at 640 kHz converts it to a one-bit stream. A sinc3 decimator by 32 in SystemVerilog turns the stream into 12-bit words at 20 kS/s. The channel runs from 1.62 to 1.98 V and from 0 to 70 C, and takes its clock and modulator reference from outside. The front end is drawn (`layout/frontend.py`), and every bench that includes it simulates the netlist extracted from its layout.

```
 INP --[Cin]--+--[frontend: telescopic OTA, DDA CMFB]--+--[modulator: integrator 1 -> integrator 2 -> comparator, SR latch]--+-- BS --> [sinc3_decimator] --> DOUT[11:0], VALID
 INN --[Cin]--+   Cf || pseudo_resistor, CL            |        clock_phases (kit cells) from CLK      1-bit DAC <--------------+
                        VRES ^         VCM ^                     VREFP, VREFN --> res_high_po divider --> VCM
 TRIM[3:0] --> [trim_dac] <-- [bias: beta multiplier, start-up, mirrors] --> bias currents to every block
```

## Results

Every row of the specification's locked tables is below, with the project's own rows after them. The table is written by `tools/results_table.py` from the reports of the named run. Its "worst" column is the figure that signoff judged nearest either limit, and "all values" gives the range over the corners, samples and points of the row. The "from" column says where each figure comes from: the front end is simulated from its extracted layout, and the modulator, bias and trim DAC from their schematics. The decimator's rows come from its RTL in Icarus and from its routed database after the stock OpenROAD flow. These benches run once, and signoff files their figures under tt, but the flow times its own slow and fast Liberty corners (setup at the slow one, hold at the fast one). The model's rows come from the model, whose parameters are taken at each corner from runs of the modulator's schematic, model_agreement compares it with the modulator on transistors at DC, and the fidelity rows hold its one-step updates to a transistor run of a full-scale tone that its fit never saw. The LFP rows come from the RTL and from the model's 16-bit words with a .noise estimate of integrator 1's OTA. Only the project's own row fe_hd3 stands open in `signoff/pending`: the front end misses it at 70 C and at ff, 0 C, 1.62 V, and three recorded attempts and the analysis there show it out of reach inside the specified telescopic OTA. The drawn front end covers 54,236 um2 (frontend.area_um2 in CI 6d6bf04).

<!-- results table: written by tools/results_table.py from the files of a signoff run -->
Verdicts of that run: channel OPEN, frontend PASS.

| row | figure | limit | worst | at | all values | status | from | run |
|---|---|---|---|---|---|---|---|---|
| chain_typical | chain.gain_db | 39 to 41 dB | 40.0206 dB | tt |  | pass | extracted front end, schematic elsewhere | CI 4be6da4, 2026-12-22 |
| chain | chain.gain_db | 39 to 41 dB | 39.9112 dB | ss_cold | 39.911 to 40.082 over 3 | pass | extracted front end, schematic elsewhere | CI 4be6da4, 2026-12-22 |
| gain | frontend_gain.gain_db | 39 to 41 dB | 39.9358 dB | ff_hot | 39.936 to 40.057 over 3 | pass | extracted front end, schematic elsewhere | CI 4be6da4, 2026-12-22 |
| gain_mismatch | frontend_gain.gain_db | 39 to 41 dB | 40.077 dB | tt sample 8 | 40.001 to 40.077 over 8 | pass | extracted front end, schematic elsewhere | CI 4be6da4, 2026-12-22 |
| highpass | frontend_highpass.corner_hz | 0.5 to 5 Hz | 1.3042 Hz | ss_cold | 1.3042 to 2.1424 over 3 | pass | extracted front end, schematic elsewhere | CI 4be6da4, 2026-12-22 |
| highpass_mismatch | frontend_highpass.corner_hz | 0.5 to 5 Hz | 1.10647 Hz | tt sample 2 | 1.1065 to 1.7643 over 8 | pass | extracted front end, schematic elsewhere | CI 4be6da4, 2026-12-22 |
| noise | frontend_noise.vin_uvrms | <= 7 uVrms | 6.52088 uVrms | ss_cold | 6.2499 to 6.5209 over 3 | pass | extracted front end, schematic elsewhere | CI 4be6da4, 2026-12-22 |
| fe_loop_pm | frontend_stability.pm_dm_deg | >= 55 deg | 92.9147 deg | ss_cold |  | pass | extracted front end, schematic elsewhere | CI 4be6da4, 2026-12-22 |
| fe_cmfb_pm | frontend_stability.pm_cm_deg | >= 45 deg | 59.7876 deg | ss_cold |  | pass | extracted front end, schematic elsewhere | CI 4be6da4, 2026-12-22 |
| density | modulator_density.error_pct | <= 1 % | 0.293 % | ss_cold dc_input=0.5 | 0.0195 to 0.293 over 12 | pass | schematic | CI 4be6da4, 2026-12-22 |
| density_mismatch | modulator_density.error_pct | <= 1 % | 0.4395 % | tt dc_input=0.5 sample 4 | 0.0488 to 0.4395 over 8 | pass | schematic | CI 4be6da4, 2026-12-22 |
| sd_loop_pm | modulator_stability.pm_dm_deg | >= 55 deg | 68.586 deg | ff_hot | 68.586 to 69.548 over 3 | pass | schematic | CI 4be6da4, 2026-12-22 |
| sd_cmfb_pm | modulator_stability.pm_cm_deg | >= 45 deg | 76.0653 deg | ss_cold | 76.065 to 76.265 over 3 | pass | schematic | CI 4be6da4, 2026-12-22 |
| startup_time | startup.time_us | 0 to 100 us | 0.882943 us | ff_hot | 0.88294 to 5.9302 over 3 | pass | schematic | CI 4be6da4, 2026-12-22 |
| startup_current | startup.iref_ua | >= 0.25 uA | 0.417189 uA | ss_cold | 0.41719 to 0.64057 over 3 | pass | schematic | CI 4be6da4, 2026-12-22 |
| supply_current | chain.idd_ua | <= 40 uA | 17.918 uA | tt |  | pass | extracted front end, schematic elsewhere | CI 4be6da4, 2026-12-22 |
| model_agreement | model_agreement.density_error_pct | <= 0.5 % | 0.2441 % | tt dc_input=-0.4 | 0 to 0.2441 over 6 | pass | model against the schematic modulator | CI 4be6da4, 2026-12-22 |
| sndr | model.sndr_db | >= 60 dB | 67.8 dB | ff_hot | 67.8 to 68 over 3 | pass | model, from the schematic modulator | CI 4be6da4, 2026-12-22 |
| sndr_stretch | model.sndr_db | >= 66 dB | 67.8 dB | ff_hot | 67.8 to 68 over 3 | stretch, met | model, from the schematic modulator | CI 4be6da4, 2026-12-22 |
| decimator_bench | decimator.failures | <= 0 | 0 | tt |  | pass | RTL in Icarus | CI 4be6da4, 2026-12-22 |
| decimator_reset | decimator.unknown_outputs | <= 0 | 0 | tt |  | pass | RTL in Icarus | CI 4be6da4, 2026-12-22 |
| flow_setup | flow.setup_slack_ns | >= 0 ns | 7.6483 ns | tt |  | pass | routed decimator, stock flow | CI 4be6da4, 2026-12-22 |
| flow_hold | flow.hold_slack_ns | >= 0 ns | 0.1708 ns | tt |  | pass | routed decimator, stock flow | CI 4be6da4, 2026-12-22 |
| flow_violations | flow.violations | <= 0 | 0 | tt |  | pass | routed decimator, stock flow | CI 4be6da4, 2026-12-22 |
| powerup_settle | frontend_powerup.settle_ms | 0 to 10 ms | 0 ms | tt | 0 to 0 over 3 | pass | extracted front end, schematic elsewhere | CI 4be6da4, 2026-12-22 |
| powerup_replica | frontend_powerup.replica_settle_us | 0 to 900 us | 280 us | ff_hot | 280 to 555 over 3 | pass | extracted front end, schematic elsewhere | CI 4be6da4, 2026-12-22 |
| powerup_vres | frontend_powerup.vres_spread_mv | <= 25 mV | 0.687765 mV | ss_cold | 0.37149 to 0.68776 over 3 | pass | extracted front end, schematic elsewhere | CI 4be6da4, 2026-12-22 |
| fe_hd3 | frontend_gain.hd3_db | <= -50 dB | -33.7272 dB | ff_hot temp=70 vdd=1.62 | -74.222 to -33.727 over 12, 4 outside | open (signoff/pending) | extracted front end, schematic elsewhere | CI 4be6da4, 2026-12-22 |
| input_drift | frontend_drift.drift_mv | -10 to 10 mV | -8.62394 mV | ff_hot | -8.6239 to 8.5199 over 3 | pass | extracted front end, schematic elsewhere | CI 4be6da4, 2026-12-22 |
| gmin_shift | frontend_highpass.gmin_shift_pct | 0 to 2 % | 0.254935 % | ss_cold | 0.25494 to 0.93375 over 3 | pass | extracted front end, schematic elsewhere | CI 4be6da4, 2026-12-22 |
| late_edges | modulator_density.late_edges | <= 0 | 0 | tt dc_input=-0.5 | 0 to 0 over 12 | pass | schematic | CI 4be6da4, 2026-12-22 |
| chain_late_edges | chain.late_edges | <= 0 | 0 | tt | 0 to 0 over 3 | pass | extracted front end, schematic elsewhere | CI 4be6da4, 2026-12-22 |
| chain_offset | chain.offset_pct | -10 to 10 % | -4.8828 % | tt | -4.8828 to -4.3945 over 3 | pass | extracted front end, schematic elsewhere | CI 4be6da4, 2026-12-22 |
| decimator_lfp_bench | decimator.lfp_failures | <= 0 | 0 | tt |  | pass | RTL in Icarus | CI 4be6da4, 2026-12-22 |
| decimator_lfp_reset | decimator.lfp_unknown_outputs | <= 0 | 0 | tt |  | pass | RTL in Icarus | CI 4be6da4, 2026-12-22 |
| snr_lfp | model.snr_lfp_db | >= 80 dB | 83.09 dB | ff_hot | 83.09 to 84.03 over 3 | pass | model, from the schematic modulator | CI 4be6da4, 2026-12-22 |
| fidelity_inband | model_fidelity.inband_ratio | <= 1 | 0.3382 | ss_cold | 0.2101 to 0.3382 over 3 | pass | model against the schematic modulator | CI 4be6da4, 2026-12-22 |
| fidelity_misfits | model_fidelity.misfits_per_256 | <= 1 | 0.25 | ff_hot | 0 to 0.25 over 3 | pass | model against the schematic modulator | CI 4be6da4, 2026-12-22 |
| fit_residual | model.fit_ratio | <= 1 | 0.3632 | ss_cold | 0.3082 to 0.3632 over 3 | pass | model, from the schematic modulator | CI 4be6da4, 2026-12-22 |
| fit_misfits | model.comparator_misfits_per_256 | <= 1 | 0 | tt | 0 to 0 over 3 | pass | model, from the schematic modulator | CI 4be6da4, 2026-12-22 |
| matching_centroid | frontend_matching.centroid_offset_um | <= 0.1 um | 0 um | tt |  | pass | extracted layout | CI 4be6da4, 2026-12-22 |
| matching_ratio | frontend_matching.ratio_mismatch_pct | <= 0.5 % | 0.0019 % | ff_hot | 0.0001 to 0.0019 over 3 | pass | extracted layout | CI 4be6da4, 2026-12-22 |
<!-- end of results table -->

## Running it

```
make          # draws the front end into build/layout/frontend.gds and writes the netlist its benches simulate
make check    # signoff run on signoff/channel.toml and signoff/frontend.toml at once, each with its own log
make test     # the project's own tests (pytest); this is the README's test command
make decimator  # the decimator's Icarus bench alone, into build/decimator
make flow     # the decimator through the stock OpenROAD flow alone, into build/flow
make model    # the model bench at one corner (CORNER=tt), into build/model
make sweep RUN="..."  # the model's amplitude sweep at each corner, into doc/model_sweep.md
```

`make sim` runs the whole channel at the typical corner, and `make bench BENCH=frontend_gain CORNER=ss_cold` runs one bench at one corner. `make sndr RUN="..."` records the transistor SNDR of the modulator alone for 4,096 cycles at tt, ss_cold and ff_hot, each at tone phases of 0, 90, 180 and 270 degrees, runs the model on each same record with its noise off (`make sndr_model` alone reruns that side), and writes the side-by-side table of the datasheet; it is not run in CI. `make sndr_chain` records the whole channel at tt and ss_cold. `make crossed RUN="..."` runs the crossed corners of `crossed/crossed.toml` and writes `doc/crossed_corners.md`. `make powerup` runs the whole channel through its supply ramp with the clock running and RSTN released at a set time, at the locked corners and the crossings (`powerup/powerup.toml`); it is not run in CI. `.ci/run` installs what the tests need, builds the layout, prints `signoff/pending`, runs `make check` and `make test`, and prints its own wall and CPU time.

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), with ngspice 45, Magic, netgen, KLayout's Python module and the sky130A PDK under `$PDK_ROOT`, and for the decimator and the model Icarus Verilog, Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`. signoff judges every row of the specification at the typical, slow-cold and fast-hot corners and over fixed-seed mismatch samples, and for the drawn front end it also requires zero DRC errors and an LVS match. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which holds each unmet row and each part not built yet, with its reason and best figure.

Five planted faults are patches applied to a copy of the project, each of which says in its first lines that it is a deliberate test bug. `tests/faults/trim_step_short.patch` draws the trim DAC's step resistor at a tenth of its length, and the highpass row must fail. `tests/faults/input_pair_aabb.patch` redraws the input pair as AABB/AABB, and matching_centroid must fail. `tests/faults/integrator_ci_half.patch` draws integrator 1's Ci at half size in `spice/modulator.spice`, and the model's sndr row must fail (42.17 to 45.19 dB in CI 469792e). `tests/faults/decimator_truncation.patch` truncates the decimator's result in place of rounding it, and decimator_bench must fail (929 of 2,109 words differ in CI 469792e). `tests/faults/integrator2_starved.patch` draws integrator 2's bias mirror at half its width, so that its OTA slews through a full-scale tone's larger steps while the DC density stays where it was, and fidelity_inband must fail (5.63 at ss_cold and above 1 at tt as well in CI 469792e, 0.16 at ff_hot). The datasheet is `doc/datasheet.md`, the crossed corners are in `doc/crossed_corners.md`, the findings of the design reviews and what covers each are in `doc/design_review.rst`, and each design failure met on the way is in `doc/failures.md`. `make results RUN="..."` rewrites the results tables, the cost table, the model's tables and the channel's SNR from the last `make check`, and `make plots` rewrites the plots from the records of `make sndr` and `make model`, the drawn layout and runs of frontend_highpass and frontend_noise at tt in build/plots_runs.

## Model

`model/modulator_model.sv` is a real-number model of the modulator with one update a clock cycle. The comparator decides at the falling edge on integrator 2's held output, and at the rising edge both integrators take the charge of that cycle. Each integrator's charge, in volts at its output, is q(y) = y + C3 y^3 + C5 y^5, so that the output falls short of the charge where the OTA's gain drops at large swing:

```
q1(y1[k+1]) = q1(y1[k]) - (1 - LEAK1) y1[k] + (GAIN1 + REPEAT1 s[k] s[k-1]) u[k] + CUBIC1 u[k]^3
              + DAC1(d[k]) + SETTLE1 s[k-1] + n1[k]
q2(y2[k+1]) = q2(y2[k]) - (1 - LEAK2) y2[k] + (GAIN2 + REPEAT2 s[k] s[k-1]) y1[k] + CUBIC2 y1[k]^3
              + DAC2(d[k]) + SETTLE2 s[k-1] + n2[k]
d[k]        = y2[k] > THRESHOLD,   s[k] = 2 d[k] - 1
```

Here u is the differential input in volts at the end of P1, y1 and y2 are the differential outputs at the end of P1, DAC1 and DAC2 take one value for a one and another for a zero, and each output is held between its limits. REPEAT is the change of input gain when the decision repeats, and CUBIC is the input's third-order term. `model/model_tb.sv` drives the model with a DC level or a tone from a reset release eight cycles in, as the transistor benches do, and feeds BS to `rtl/sinc3_decimator.sv` in either of its modes.

Every parameter comes from simulation at the corner and mismatch sample of the run that uses it. `model/parameters.py` runs `model/modulator_run.sp`, which includes `spice/modulator.spice` as it is, with the cells of `$SIGNOFF_NETLIST` and the kit of `$SIGNOFF_HEADER`, the same sources, clock, breakpoints and loads as modulator_density, and the same integration settings. One run of 273 cycles from reset carries a -3 dBFS tone at 13.3 kHz for 112 cycles, then DC at +0.42 V and -0.42 V (1.05 of full scale) for 48 cycles each, which takes integrator 2 about as far as a 0 dBFS tone usually goes, then 8 cycles at +0.6 V and 8 at -0.6 V, which push integrator 1 well beyond a 0 dBFS tone's peak, and then 25 cycles at +0.8 V and 24 at -0.8 V (twice full scale), which drive both integrators into their limits. The states are read 10 ns before each rising edge and the decision from BS at that edge.

| Parameter | Taken from |
|---|---|
| LEAK, GAIN, REPEAT, CUBIC, DAC for a one and for a zero, SETTLE, C3, C5 | least squares on each integrator's equation (integrator 1's over the tone, DC and push cycles, integrator 2's over the tone and DC cycles), over the widest range of outputs in which the residual, referred to the integrator's input, stays within the kT/C noise there (about 257 uV); where no range holds to it, the nearest is taken and fit_ratio, the residual over that noise, fails its row |
| WINDOW | that range: the largest magnitude of the integrator's output (and, for integrator 2, of its input) over the fitted cycles |
| HIGH, LOW | the extremes that an output reached where it left its window; a side that never left it is held within the supply |
| THRESHOLD | of the thresholds that leave the fewest decisions of the tone and DC cycles unexplained by integrator 2's recorded output, the one nearest zero (the latch is drawn symmetric); the misfits are printed per 256 decisions. Through the push and the overload integrator 2 slews, and the comparator strobes on an output still on its way |
| RESET1, RESET2, FIRST_BIT | the first cycle after the release; the agreement bench starts the run at its own DC input for 16 cycles, because the first strobe sees integrator 2 within microvolts of zero and its decision depends on the input |
| NOISE1, NOISE2 | kT/C of each sampling capacitor (4 kT/Cs at its input, times its gain), with Cs from an AC run of the integrator's own capacitor line at the cs that the modulator level gives it; seeded Gaussian samples |

Integrator 2 steps through the push and the overload by more than any in-range signal takes it, and slews there, so its fit ends with the DC, and the overload gives only the limits. A slip in `spice/modulator.spice` or in the blocks it uses reaches the model.

The bench `model` prints the parameters (the input offset as offset_mv), then the SNDR of the decimator's 12-bit words in the 5 kHz band for a -3 dBFS tone at 1,000.37 Hz over 32,768 words with kT/C noise on (sndr_db), and the SNDR of the bitstream on the 4,096-cycle record of `make sndr` with the noise off, as the transistors are silent in transient (sndr_4096_db). With the decimator's LFP input high it then records 8,192 16-bit words at 2.5 kS/s of a -3 dBFS tone at 99.79 Hz with kT/C noise on, and prints sndr_lfp_db and hd3_lfp_db in the band from bin 2 (0.61 Hz) to 625 Hz. snr_lfp_db adds to the words' own noise, as power, the input-referred noise of integrator 1's OTA from 0.5 to 625 Hz, a .noise estimate of the OTA in its integrating phase (`model/ota_noise.py`), because that noise is not shaped by the loop and the model does not carry it.

The bench `model_agreement` runs the modulator on transistors for 1,026 cycles at its DC input with its own deck and the model with that corner's parameters, both from reset, counts the last 1,024 decisions of each as modulator_density does, and prints the difference of the two ones-densities in percent of full scale.

The bench `model_fidelity` holds the model to the transistors on a run that its fit never saw: its own parameter run, then 1,030 cycles of the modulator as wired with a 0 dBFS tone at 1,250 Hz that starts at its positive peak. For each recorded cycle `model/step_tb.sv` calls the model's own update functions in Icarus from the recorded states, and the bench compares each update with the next recorded state. Integrator 1's residual is referred to the input through GAIN1, and integrator 2's through its first difference and GAIN1 GAIN2, since it enters the loop one integration later. The sum is weighted by the decimator's sinc3 and its rms in the 5 kHz band over the last 1,024 cycles is inband_error_uv. inband_ktc_uv is the model's own kT/C noise read the same way, and the row holds their ratio (inband_ratio) at 1 or less. A residual tied to the input sample puts all its power in the band, where kT/C noise puts 1/64 of its own, so this bound sees a distortion that the broadband residuals (broadband1_uv, broadband2_uv, also printed) would hide. misfits counts the decisions that the model's threshold gets wrong from the recorded integrator 2, held at 1 in 256. The run also prints its largest swings beside the fitted windows, and outside_window marks a run whose swing leaves them. The model leaves out the OTAs' noise, the comparator's noise and hysteresis, clock jitter, slewing and the settling that carries from one cycle to the next beyond SETTLE and REPEAT.

`make sweep RUN="..."` runs the model at each corner from -60 to 0 dBFS and at DC inputs up to 1.2 of full scale, and writes `doc/model_sweep.md` and `doc/model_sweep.png`, with each corner's windows beside the swings. `model/parameters_tt.svh` is written by `model/parameters.py` in a run of the model bench at tt and is committed for the decimator bench, which takes the model's bitstream as one more stimulus.

## Simulation cost

Each ngspice run takes one thread, and signoff spreads the runs over the cores. The 1,024-cycle modulator run is the unit of cost. It uses Gear integration with KLU, chgtol=1e-13, an adaptive step up to 80 ns, breakpoints on the clock edges, seven in the first 6 ns of each strobe and five in the 3 ns after each rising edge, and saves only the measured nodes. The chain bench records 512 cycles, one whole period of its 1.25 kHz tone. The table is written by `tools/cost_table.py` from the run folders of the named CI run, and gives each run's wall time inside that run. With one thread a run and no more runs than cores, a run's wall time is close to its CPU time, and a run alone is faster.

<!-- cost table: written by tools/cost_table.py from the run folders of a signoff run -->
| Configuration | Bench | Runs | Longest run (s) | All runs (min) |
|---|---|---|---|---|
| channel | modulator_density | 20 | 395 | 121.4 |
| channel | model_agreement | 6 | 504 | 47.4 |
| channel | model_fidelity | 3 | 507 | 24.1 |
| channel | chain | 3 | 429 | 20.3 |
| channel | frontend_drift | 3 | 412 | 18.6 |
| channel | model | 3 | 353 | 17.6 |
| channel | frontend_gain | 23 | 47 | 13.9 |
| channel | flow | 1 | 248 | 4.1 |
| channel | frontend_highpass | 11 | 20 | 3.2 |
| channel | frontend_noise | 3 | 54 | 2.4 |
| channel | frontend_powerup | 3 | 27 | 1.2 |
| channel | modulator_stability | 3 | 13 | 0.5 |
| channel | frontend_stability | 1 | 24 | 0.4 |
| channel | decimator | 1 | 21 | 0.3 |
| channel | startup | 3 | 3 | 0.1 |
| frontend | frontend_matching | 3 | 11 | 0.5 |
| all | | | | 275.9 |
<!-- end of cost table -->

The whole `.ci/run` of that run (CI 4be6da4, a fresh clone with an empty HOME and ../shared beside it, alone on the eight cores) exited 0 after 72 min 51 s of wall time and 329 min 22 s of CPU time, as it printed. That is over the 180 CPU minutes that CI allows and over its aim of 30 minutes. CI 3a7f8be, whose simulations are the same, took 70 min 44 s and 323 min 0 s and gave every figure of the results table alike. Its simulations are those of CI 469792e, with two more nodes saved in frontend_powerup, and every figure of the results table is the same as in that run, which took 31 min 13 s and 140 min 55 s. In CI 3a7f8be every bench took 2.2 to 2.7 times as long as in CI 469792e (modulator_density's longest run 411 s against 166 s, the decimator's Icarus bench 24 s against 9 s), and the decimator bench alone, run again after that CI on an idle machine, took 25 s, so the machine of these runs was that much slower and the change did not add the time. The runs of the table add up to 275.9 minutes, and the rest is the planted faults (1,452 s of wall time for the four of the channel), the layout and its extraction, signoff's own checks and the tests. The 1,024-cycle modulator runs took 6.1 minutes on average in modulator_density and 395 s at most, against a target of 4. CI of 6d6bf04 also took 309 CPU minutes on one machine of this kind against 147 on another, so the speed of the machine is part of every cost figure. On a machine as slow as this one, CI breaks its CPU budget, and on two of its cores the work would take about 165 minutes of wall time, over CI's limit of 120 minutes, an estimate that has not been run. The transistor runs have not been cut to fit such a machine.

The model's benches cost 89.1 minutes of the table (38 minutes in CI 469792e). In CI 469792e there were six agreement runs of 3.3 minutes each (a 273-cycle parameter run of about 45 s and a 1,026-cycle transistor run), three model runs of 2.7 minutes (the parameter run, then 1,048,832 cycles of the model for the 12-bit words and 2,098,431 cycles for the 16-bit words in Icarus, and the OTA's .noise run), and three model_fidelity runs of about 3.4 minutes (the parameter run and a 1,030-cycle transistor run). The planted Ci slip reruns the model bench at each corner and the starved integrator 2 reruns model_fidelity at each corner. The flow is the one run that uses more than one thread: it took about 110 s of wall time on four cores in CI 469792e and 248 s in CI 4be6da4. CI 469792e stayed under the 180 CPU minutes that CI allows, with 39 to spare, and near its aim of 30 minutes on eight cores.

The runs' wall times added up to 389 minutes in CI 08cd280, to 199 minutes in CI fa4c01f, to 133 minutes in CI f249d79 and to 106 minutes in CI 38046c6, before the model's runs. The changes up to f249d79, in order:

- Seven strobe breakpoints instead of thirteen, and a step limit in the quiet half periods (about 20 % of a modulator run).
- The front end simulated from its extraction with the parallel fingers and capacitor units merged (`tools/reduce_extraction.py`, 55 transistors instead of 138), through signoff's `extracted` key.
- A binary trim search of five or six AC sweeps instead of sixteen in every front-end bench.
- chgtol=1e-13 and an 80 ns step limit (about 26 % of the iterations of a modulator run), and rising-edge breakpoints 0.5 ns apart instead of 0.25 ns (about 11 % more). With the default chgtol of 1e-14 C the truncation-error test followed the fF-level charges of every logic node and rejected about 6 % of the timepoints. A 64-cycle profile at tt went from 44,194 Newton iterations to 28,913.
- The chain's record cut from 1,024 to 512 cycles, one whole period of its tone. The two halves of each 1,024-cycle record of CI fa4c01f gave fundamentals within 0.1 % (0.01 dB) of the whole record, and offsets within 0.5 % of full scale.

What remains is transistor evaluation: about three quarters of a modulator run's time goes into loading its 207 transistors, each with the kit's body-resistance network.

## Blocks

Every analog block is a hand-written SPICE subcircuit in `spice/`, one block a file. `channel` and `modulator` are levels that the benches include. The leaf blocks are listed as cells in `signoff/channel.toml`, where the front end is one drawn cell with its children's schematics behind it for LVS.

| Block | Contents |
|---|---|
| channel | bias, trim_dac, frontend and modulator, with the wires between them |
| frontend | frontend_ota, frontend_cmfb, two pseudo_resistor elements a side on the taps of a four-part Cf, Cin of 24 units (9.6 pF), Cf of four units in series (100 fF) and CL of 3.75 pF a side, all MIM; drawn by `layout/frontend.py` |
| frontend_ota | telescopic OTA, pfet_01v8_lvt input pair in weak inversion with its n-well at VDD, long NMOS loads |
| frontend_cmfb | differential-difference amplifier sensing OUTP and OUTN against VCM, degenerated by strings of twenty res_high_po segments |
| pseudo_resistor | two PMOS in series with the well at the mid node, a gate follower from the mid node in its own deep n-well, and an lvt reset switch |
| trim_dac | replica element at a fixed current, a 4-bit DAC on res_high_po, and the servo that biases the gate followers |
| bias | weak-inversion beta multiplier with start-up, and long-channel output mirrors |
| modulator | two integrators, comparator, DAC gating, VCM divider, clock_phases |
| integrator | SC integrator with integrator_ota, SC CMFB, switches, Cs and Ci as parameters |
| integrator_ota | fully differential folded cascode with nfet_01v8_lvt inputs |
| comparator | StrongARM latch on a delayed strobe, set and reset gated by the strobe, SR latch with buffered outputs |
| clock_phases | non-overlapping P1 (CLK low, sampling) and P2 (CLK high, integrating), delayed phases and the strobe, from kit standard cells |
| sinc3_decimator | `rtl/sinc3_decimator.sv`: three integrators at 640 kHz, three combs at the word rate, 25-bit registers, a rounded and saturated 12-bit word at 20 kS/s or, with lfp high, a 16-bit word at 2.5 kS/s |

The channel's pins are listed below.

| Pin | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | electrode, +-4 mV full scale differential |
| CLK | input | 640 kHz, 0 or VDD |
| RSTN | input | low resets the modulator and speeds the front end's settling; must be low while the supply comes up and until 1 ms after VDD reaches 1.62 V |
| VREFP, VREFN | input | 0.97 V and 0.47 V from the bench |
| TRIM3..TRIM0 | input | static trim code, TRIM3 the MSB |
| BS | output | bitstream, changes a few ns after the falling CLK edge and is sampled at the rising edge |

## Decimator

`rtl/sinc3_decimator.sv` turns the bitstream into 12-bit words at 20 kS/s. Three integrators run at the 640 kHz clock and three combs at the word rate, all in 25-bit registers that wrap. The filter's exact result lies between 0 and 32768, so the wrap never shows in a word. The result is rounded to 12 bits (half up) and held at 4095, because a run of 94 ones or more gives 32768, which would round to 4096 and wrap to code 0. An overload, or BS held high, therefore reads as positive full scale.

| Pin | Direction | Meaning |
|---|---|---|
| clk | input | the modulator's CLK, 640 kHz |
| rst_n | input | asynchronous, active low; clears every register, selects the 12-bit words and sets dout to 2048 |
| lfp | input | static host pin, high for 16-bit words at 2.5 kS/s |
| bs | input | the channel's BS, sampled at the rising edge of clk |
| dout[15:0] | output | word, offset binary, changes at a rising edge of clk and holds for 32 or 256 cycles; dout[15:12] is zero for 12-bit words |
| valid | output | high for one clock cycle after each new word |

A word is round(4096 x density of ones over the filter's window), so mid-scale 2048 stands for a density of one half. In terms of the input, a word is 2048 + 1638.4 x, where x is the input as a fraction of the specification's full scale (+-4 mV at the electrodes, +-0.4 V at the front-end output). Word m after a release of rst_n covers the bits sampled at rising edges 32 m - 65 to 32 m + 28, counting the first edge after the release as 0, and appears at edge 32 m + 31. The group delay from the sampling edge to the edge that sets valid is therefore 49.5 clock periods (77.3 us): 46.5 for the filter and 3 for the integrator registers. The first three words after a release cover fewer than 94 bits and should be discarded.

With lfp high, the same filter decimates by 256 into 16-bit words at 2.5 kS/s for local field potentials (round(65536 x density), held at 65535) on dout[15:0]. With lfp low, dout[11:0] carries the 12-bit words above and dout[15:12] is zero. lfp passes through a two-flop synchroniser, and each change restarts the filter. valid then stays low until the first word whose whole window follows the restart, at edge i + 130 in normal mode and i + 1026 in LFP mode for a change first sampled at edge i. rst_n selects the 12-bit words, so with lfp high through a reset the first 16-bit word comes at edge 1026 after the release. The group delay of the 16-bit words is 385.5 clock periods (602.3 us).

The filter's droop of about 2.7 dB at 5 kHz is left to the host, and so is the same droop of the 16-bit words at 625 Hz. The decimator bench prints it from the RTL (droop_5k_db), and the datasheet gives the figure.

The bench `benches/decimator.py` drives `benches/decimator_tb.sv` in Icarus and compares every word with a direct convolution of the bits with the 94-tap sinc3 kernel, rounded and held the same way, so the reference shares no structure with the RTL. Its stimuli are all ones, all zeros, alternating bits, a step from a quarter to three quarters of full scale, 200 ones and 200 zeros inside a tone with the recovery after each, a reset inside a stimulus, seeded bitstreams of an ideal second-order loop (a -3 dBFS tone at 1 kHz, and tones at 1 kHz and 5 kHz for the droop), and 8,192 cycles of the model's bitstream with a -3 dBFS tone at 1 kHz and its kT/C noise, from the parameters in `model/parameters_tt.svh`. Every run starts with the registers unknown and the clock running, then holds rst_n low for four cycles while BS toggles, and counts every unknown or floating bit of dout and valid at each cycle after the release. The bench runs its stimuli in both modes and with lfp changing in the middle of a stimulus, and prints lfp_words, lfp_failures, lfp_unknown_outputs and droop_625_db for those cases.

`flow/flow.py` takes the RTL through the stock OpenROAD-flow-scripts flow on sky130hd (`flow/config.mk`, `flow/constraint.sdc`) with the slow and fast Liberty corners, a 1,562.5 ns clock, a 5 % derate at both corners and a hold margin of 0.1 ns. It then times the routed database at each corner with its own Liberty and extraction rules, and reads the router's DRC report, a DRC check of the final database and check_antennas. BS is timed as an input that changes 0 to 100 ns after the falling edge. rst_n is asynchronous to CLK, so its spread to the registers is bounded to 10 ns and its release is not timed against an edge. lfp enters through a two-flop synchroniser and is bounded the same way. At the first edge after a release only bit 0 of the phase counter and of the first integrator can leave its reset value, so a release inside a recovery window shifts the word phase by a cycle or drops the first bit, and no register is left inconsistent.
