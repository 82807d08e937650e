# Design failures

Each entry gives the symptom, the cause, the fix and the run that showed it. All runs are schematic simulations in ngspice through `signoff sim` unless stated.

## Kit facts

- **res_high_po sized as 2 kohm/sq.** A 35 um res_high_po_0p35 measured 35.8 kohm, and a characterisation deck gave about 358 ohm/sq at tt (389 at ss_cold, 323 at ff_hot, heads included). The 2 kohm/sq figure belongs to res_xhigh_po, which we do not use. Every resistor was resized from the measured value. Run: a resistor characterisation deck at tt, ss_cold and ff_hot.
- **Narrow-width effect in mirrors.** A pfet 1 um wide carried 74 nA where a 20 um wide reference scaled to 25 nA, so the trim replica ran at 0.24 nA instead of 1 nA and the front-end CMFB settled with the outputs at 0.61 V. An NMOS 1 um bias diode in the integrator OTA likewise pushed its 1:8 tail mirror to about 3 uA, leaving the folding nodes at 0.15 V and the gain at -127 dB. Every ratioed mirror is now built from identical unit devices (2 um or wider). Runs: frontend_highpass operating point at tt, integrator OTA open-loop deck at tt and ss_cold.
- **No model past the longest bin.** "could not find a valid modelname" for pfet_01v8 at l=100 and pfet_01v8_lvt at l=24. The continuous models stop at L = 20 um (8 um for pfet_01v8_lvt). Long devices are series stacks. Runs: startup at tt, integrator OTA open-loop deck.
- **Merged devices drew the mismatch of one finger.** The mismatch samples of the extracted front end ran its input pair as w=6 m=8 a side. ngspice gives the eight copies one mismatch draw, and the kit divides that draw by sqrt(l*w*mult), where mult is a parameter of its subcircuit that stays 1 unless it is passed, so the pair's offset was drawn for 12 um2 instead of 96 um2, about 2.8 times too wide. The loads, cascodes and mirrors that `tools/reduce_extraction.py` merged, and every m copy in the schematics (the OTA tail and mirrors, and the trim DAC's units and replica), had the same error. The MIM model carries the same term. The tool now writes mult equal to m on every merged transistor and capacitor unit, and each m=N in spice/ carries mult=N. One wide device is no substitute, because the kit's width-dependent terms move its mean: at 2 uA, 300 diodes of w=48 read a VSG 6.8 mV above 300 of w=6 m=8. tests/cases/mult_spread.sp gives VSG spreads of 0.91 mV for w=6 m=8 mult=8, 1.00 mV for w=48 and 2.95 mV for w=6 m=8 without mult. On the extracted front end with the corrected netlists, gain_mismatch at tt reads 40.00 to 40.08 dB against 39.96 to 40.09 dB before, and highpass_mismatch 1.106 to 1.764 Hz against 1.098 to 2.305 Hz, the same seeds giving the figures of CI f249d79 on the old netlists. density_mismatch is unchanged at 0.0488 to 0.4395 %, since the modulator's schematics hold no m copies. Runs: tests/test_mult_spread.py, frontend_gain and frontend_highpass over their eight mismatch samples at tt on the old and the corrected netlists, and modulator_density over its mismatch samples at tt on the corrected ones.

## Front end

- **Gain 35.6 dB, then 37.2 dB.** The open-loop gain was only 48.8 dB because the L = 1 um input pair had about 0.1 V across it and an output conductance of about 6 uS. Input 48/2, cascode 80/2 and about 0.17 V across the input pair give about 66 dB open loop, and Cin of 105 units centres the closed-loop gain near 40 dB at 1 kHz. Run: frontend_highpass at tt.
- **Noise 7.96 uVrms.** Flicker of the NMOS loads and the input pair exceeded the limit of 7 uVrms. Loads of 100 um2 and inputs of 96 um2 bring it to 6.09 uVrms. Run: frontend_noise at tt.
- **Trim servo out of range at ss_cold.** VRES rose to 0.73 V, the reset decode tripped low and the servo saturated at the top of its output. Narrower follower and sink devices (lvt, W = 0.42, L = 4) fixed it. Run: frontend_highpass operating point at ss_cold.
- **Trim code 15 at ff_hot.** Junction conduction of the elements' end junctions at 70 C sets a floor near 1.7 Hz, so codes 11 to 15 all gave 1.7 to 2 Hz and the search took 15, above the range of 3 to 12 intended for the trim. Two elements in series halve the end-junction conductance, and the search now picks code 7 at ff_hot and 5 to 8 over mismatch at every corner. Run: frontend_highpass at ff_hot.
- **Drift bench too short.** frontend_drift first ran the tone for five time constants of the differential high-pass (0.5 s) and printed about 4 mV. The input common mode has no feedback but the pseudo-resistors, so its time constant is about 1 TOhm times 10.6 pF, near 10 s, and 0.5 s shows only a few percent of the shift. The bench now measures the common-mode time constant by AC, runs the transient with and without the tone, and extrapolates the difference to steady state from its level and slope. A 15 s run at tt gave a final value of 3.675 mV against the bench's 3.658 mV. Run: frontend_drift at tt, and a 15 s run outside CI.
- **Input drift of 73 to 87 mV under a sustained full-scale tone.** With the corrected bench the first circuit drifted 87.1, 81.1 and 73.1 mV at tt, ss_cold and ff_hot. Two causes were found. Each element mid node had only a few fF to ground and lagged the 1 kHz swing by milliseconds, so the device on the output side saw the whole swing and rectified it. The gate follower's body at VSS gave it a gain of 0.84, so the element's VSG swung with the signal. Cf is now four 400 fF capacitors in series with every node of the element chain on a tap, and each follower has its body at its source in its own deep n-well (gain 0.983). Drift is now 3.66, 5.47 and -7.89 mV. Runs: frontend_drift at the three corners, and 2 s exploratory runs at ff_hot.
- **Tolerance noise in the drift difference.** With ngspice's default tolerances the slope of the tone-minus-silence difference jumped between windows (20.5 mV at tt and 0.10 mV at ff_hot in one cut) because fA-level current errors integrate on the 10.8 pF input node. The drift deck sets reltol=1e-4 and abstol=1e-15. Run: frontend_drift at tt and ff_hot.

- **Full-scale compression at 70 C and 1.62 V, open.** frontend_gain's new hd3_db read -30.1 dB at ff, 70 C, 1.62 V, -38.9 dB at ff, 70 C, 1.98 V and -42.5 dB at tt, 70 C, 1.62 V, against the project's row of -50 dB. The input common mode equals the output common mode, so the room above the positive full-scale peak is VSG(input) less 0.2 V, about 0.23 V at ff and 70 C, and the input device and the PMOS cascode share it. Three attempts are recorded. Sizing the cascode (up to 160/8) and its shift device XMLS (1 to 10 um), and the tail, gave no point below -40 dB there. A lower input W/L raises VSG but moves the pair toward moderate inversion, and the NMOS load noise then dominates: 24/4 gave -42.5 dB at 8.5 uVrms and 12/8 gave -53 dB at 15 uVrms, against the noise limit of 7 uVrms, and twice the OTA current did not close the gap. A two-stage OTA (this telescopic stage, then an NMOS common-source stage with Miller compensation) gave -79 to -82 dB at the three worst points with 6.24 uVrms, but its common-mode loop through both stages had 10 degrees of margin and a 70 mV offset at ff. It changes the specified topology and is not taken. The last lever, a lower common mode for the whole channel, leaves the top of the swing where it is, because the room there is VSG(input) less the 0.2 V peak whatever the common mode, and the standard-threshold pair that it would make room for needs VCM at 0.47 V or lower at ss and 0 C, which puts the negative peak at 0.27 V, below the 0.40 V that the loads and cascodes need. The row fe_hd3 stays in signoff/pending with its best figure, out of reach inside the topology. Runs: frontend_gain at the twelve supply and temperature points of each corner, schematic, and sweeps outside CI.
- **Noise band ended at 4.47 kHz.** `.noise dec 20 10 5k` stops at the last grid point below 5 kHz, so vin_uvrms read about 5 % low on white noise. The sweep now starts at 5 kHz / 10^2.7 so that its last point is 5 kHz. Runs: tests/cases/noise_figures.sp and frontend_noise at tt.
- **`reset` clears the save list.** Saves placed before the trim search never applied, so later transients saved every node, and a save list left active before `.noise` voided it. Saves now follow each `reset`, and the noise run has no save list. Runs: startup and frontend_noise at tt.
- **Tap loads raise input drift.** With 12 to 14 fF on the Cf taps, drift at ss_cold went from 5.06 to 8.97 mV, because the taps no longer split the swing into equal quarters. Run: frontend_drift at ss_cold with and without the loads.
- **Third-harmonic floor of -66 dB.** `linearize` keeps both ends of the window, and the repeated sample leaked the fundamental into the third-harmonic bin. The last sample is now dropped. Run: frontend_gain at ss_cold.
- **Odd Cin unit count.** Cin was first written as 25 units, which cannot be placed about a common centroid, and the centroid offset came out at 2.12 um against 0.1 um. Cin is now 22 units. The drawn tap loads (32 to 55 fF from the extraction, against the 12 to 14 fF estimated) raise the gain, so 22 units give 40.2 to 40.4 dB on the extracted front end. Runs: frontend_matching and frontend_gain on the extracted front end.
- **Power-up settling of 14.6 ms at sf, 1.62 V, 0 C.** The reset switch XM5 passed VCM with about 0.7 V of VSG, and the slow PMOS at 0 C barely conducts there (about 1 nA). The inputs reached 0.21 V by the end of the 1 ms reset and 0.47 V by 15 ms. The reset decode also tripped at 0.56 V and left RSTB at 0.04 V with the trimmed VRES of 0.58 V. XM5 is now a pfet_01v8_lvt (0.6 uA there), with 0.42 um columns beside it for the lvtn spacing. The decode is an lvt PMOS of 1/0.5 against an NMOS of 0.42/4 and trips between 0.91 and 1.46 V over thirteen process, supply and temperature points. The crossing now reads 0.02 ms, and every other corner and crossing reads 0.005 ms at most, counted from the end of the 100 us supply ramp. The lvt junctions leak less at 70 C, and at ff_hot the trim now takes code 6 (2.17 Hz) instead of 7 (1.29 Hz). Drift moved by 0.6 mV at most. Runs: frontend_powerup, frontend_highpass and frontend_drift on the extracted front end, and a decode deck at the thirteen points.

- **Front-end benches held the modulator in P2.** Their clock source, commented as stopping the clock in P1, holds CLK high. That was P1 before the modulator's clocking was turned round, and it is P2 now, so the front end's outputs drove only the open input switches and not integrator 1's 250 fF sampling capacitors. CLK is now held low. fe_cmfb_pm at ss_cold went from 61.2 to 59.8 deg, the third harmonic at ff, 70 C, 1.62 V from -30.7 to -33.7 dB, and the noise moved by 0.01 uVrms at most. input_drift at ff_hot went from -0.38 to -8.62 mV, inside its 10 mV but near it. The drift deck read with the input common mode saved shows why. Under the tone, that common mode at ff_hot carries a 0.33 mV peak-to-peak ripple at the tone, against 0.013 mV at ss_cold, and it falls by 1.1 mV over 0.87 s against the silent run, with a 7.6 s time constant. The sampling capacitors now tie the outputs to VCM, and the front end's even-order content at ff_hot, the same nonlinearity as fe_hd3, reaches the input common mode. With the clock stopped, the modulator's operating point is not one of use: both integrators' outputs sit near the supply, and the StrongARM rests balanced (both latch nodes at 0.94 V at ff_hot) with its tail on. The bench's supply then carries 74 uA at tt and 237 uA at ff_hot, against 17.9 uA with the clock running. The supply is an ideal source in these benches, so this current does not reach the front end, whose load is integrator 1's sampling capacitors to VCM. Runs: frontend_stability at ss_cold, frontend_noise and frontend_gain at tt, on the extracted front end, CI f249d79 against CI fa4c01f, and frontend_drift at ss_cold and ff_hot from CI f249d79's decks with the input common mode saved.

## Front-end layout

- **GP shorted to GN.** LVS found one net for GP and GN, because they shared a routing track in the input-pair channel where their wires overlapped. The script now shares a track only between nets whose spans do not overlap, and stops if they do. Run: signoff run on a scratch front-end configuration.
- **Ports reported as unconnected.** Nets used by a single row got zero-length risers, and their labels fell off the metal. Port risers now extend 2 um and carry the label.
- **Metal-1 spacing at short gates.** Via landings beside the 0.5 um reset gate broke metal-1 spacing. The landings are now narrow in x.
- **Latch-up rule LU.3.** Cascode fingers 15 um tall put p-diffusion more than 15 um from a tap. Finger width is capped by adding fingers.
- **Via3 under a via4.** Magic flagged via3.1 where a via4 landed over the load capacitor's via3 field. The riser now lands on a tab beside the plate.
- **Side-to-side ratio mismatch of 2.0 %.** The GP riser ran about 150 um beside the OUTN riser and added about 9 fF to Cf. GP now leaves through the centre gap, the GP and GN straps moved to the outer rows, and a VDD track now shields the top of every routing channel. The mismatch fell to 0.65, 0.42 and then 0.12 to 0.20 % (limit 0.5 %). Runs: frontend_matching on the extracted front end.
- **Floating dummy capacitors.** The dummy MIM columns had no DC path, the operating point failed, and the extracted front end gave -1.8 dB of gain. The dummies are tied to INP and INN. Run: frontend_gain at tt on the extracted front end.
- **Matching measurement read ngspice's printout.** It took the TEMP and TNOM lines for capacitor values and stopped with "no MIM capacitance". The netlist parsing is now strict.
- **Planted front-end fault no longer reached the simulation.** The old fault swapped the CMFB sense drains in spice/frontend_cmfb.spice, but the benches now simulate the netlist extracted from the drawn front end, so a schematic slip there only breaks LVS. The circuit fault is now the trim DAC's step resistor at a tenth of its length in spice/trim_dac.spice, still simulated from its schematic: the trimmed corner reads 58 Hz at tt. Run: frontend_highpass at tt on a patched copy.

## Modulator

- **Comparator decided during P2, and BS changed at the sampling edge.** A 4,096-cycle record at tt with a -3 dBFS tone gave 31.6 dB of SNDR against 67.6 dB for an ideal loop. STROBE rose with P2D at the falling clock edge, so the StrongARM regenerated while integrator 2's output moved, the DAC switches followed the old decision and then swapped, and in about 10 of 4,096 cycles the decision reversed at the rising edge where BS is sampled. P1 (sampling) is now the CLK-low half and P2 (integrating, DAC) the CLK-high half, STROBE is P1 gated by reset, and the SR latch holds the decision through P2, so BS changes 1 to 4 ns after the falling edge. The first run of the fixed clocking gave 69.7 dB at tt. Run: sndr_modulator at tt.
- **P2 overlapped the PMOS half of the sampling switches.** P2 waited for P1D only, so it could turn on while P1DB still held the PMOS sampling switches on, which breaks bottom-plate sampling. P2 now waits for a copy of P1D taken after P1DB. Run: 64-cycle diagnostic runs at tt.
- **Trapezoidal rule rang at the 20 ns step.** The sampled bottom plate sat 0.7 mV off the input until the end of P1, alternating from step to step. The modulator decks use Gear integration. Run: a 64-cycle diagnostic run at tt.
- **Balanced latch set and reset at once at ss_cold.** With the 20 ns step, Gear integration holds the StrongARM at its balanced point (0.77 V at ss_cold) for a whole strobe when the input is within about 3 mV, which a comparator deck at 0.05 ns steps does not do (it decides at 10 uV). The balanced latch pulled SETB and RESETB low together, giving Q = QB = 1. The latch-node buffers now have a low threshold (long PMOS), so a balanced latch sets and resets nothing and the SR latch keeps its state. Run: sndr_modulator at ss_cold.
- **SR latch flipped at the rising edge.** At tt (2,557 us) and ss_cold (3,889.8 us) the decision changed as the strobe ended. Set and reset are now gated by the strobe, the latch runs on a clock two inverters behind it, and inverters drive Q and QB for the DAC gates, which removed the flips from both 4,096-cycle records. Runs: sndr_modulator at tt and ss_cold.
- **`.option bypass=1` distorted the record.** It cut device evaluation by a third but lowered the tone by 0.3 to 0.6 % and took tt from 69.9 to 65.8 dB. It is not used. Run: sndr_modulator at tt.
- **ss_cold SNDR 4.5 dB below the ideal loop.** The record at ss_cold gives 65.8 dB (third harmonic -67.8 dBc) against 70.3 dB ideal. Integrator 2's summing node is still 1.5 mV off at the end of P2 in 64-cycle runs, which is the main suspect, but an estimate gives it too little weight in band to explain the third harmonic. Open, and above the 60 dB the record must reach. Run: sndr_modulator at ss_cold. With chgtol=1e-13, the 80 ns step and rising-edge breakpoints 0.5 ns apart, the same record gives 68.6 dB (third harmonic -86.2 dBc), 1.7 dB below the ideal loop, so this shortfall moves with the step control and is not confirmed as an effect of the circuit. Run: sndr_modulator at ss_cold on the decks of f249d79.

- **Cascode branch current of 71 nA** gave a low non-dominant pole and about -160 degrees at unity gain with unity feedback, from the same narrow-width mirror error as above. Fixed with the same unit devices. Run: integrator OTA open-loop deck at tt.
- **DC gain 58.7 dB at ss_cold.** The sinks had only 0.11 V across them and the cascodes were short. A sink diode 8 um long and cascodes of W = 8, L = 2 give 65.8 dB. Run: integrator OTA open-loop deck at ss_cold.
- **No operating point in the stability bench.** The summing nodes and the CMFB node connect only to capacitors when the phases are held. The bench gives them DC paths through very large inductors and sets the CMFB level from the replica after an operating point, which puts integrator 1's output common mode at 0.709 V at ss_cold. Run: modulator_stability at ss_cold.

## Bias and comparator

- **Start-up left on at ff_hot.** A single hvt pull-up gave 245 nA, more than the pull-down could sink, and the start-up device kept 124 nA flowing into the core (0.97 uA instead of about 0.64 uA). A stack of four pfet_01v8 (0.42/20) gated from the mirror reference, with a pull-down copied from M1, leaves 40.6 nA at ff_hot. Run: startup at ff_hot.
- **Late start at ss_cold.** With the hvt stack the core started only at about 104 us. A regular-threshold stack starts it at 1.50 V of supply. Run: startup at ss_cold.
- **Bias current followed the supply at 14.7 %/V.** Drain-induced barrier lowering in the L = 2 um core devices. L = 4 um brings it to 6.6 %/V. Run: a line-regulation deck at tt and ss_cold.
- **Settling time counted the ramp.** With a 10 ms supply ramp, time from 90 % of the supply counted about 1 ms of ramp as settling. The start-up bench now counts from the supply within 1 % of its final value, and runs a 1 us edge, a 100 us ramp and a 10 ms ramp. The 1 us edge is the slowest case at every corner. Run: startup at the three corners.
- **Start-up stack outside its model check.** A plain ngspice run at ss and 0 C stops with "Pclm is not positive" on the start-up stack's pfet_01v8 0.42/20 (xbias.xs5). signoff's start-up file sets ng_nomodcheck, so that device runs outside its model check at ss_cold. Run: a copy of an ss_cold deck run by hand.
- **Comparator favoured its last decision.** Decisions at +-1 mV came out wrong 3 times in 8 at tt because the SR latch's NAND inputs loaded the two latch nodes unequally, depending on the held state. Two inverters on each latch node now buffer the SR latch, with no wrong decision at any corner. Run: a comparator deck at tt, ss_cold and ff_hot.

## Channel

- **Front-end output offset of -0.3 V after reset.** The chain's gain was right (40.0 dB), but the bitstream's mean was -0.61 of the reference at tt, -0.57 at ss_cold and +0.37 at ff_hot, so the tone rode on a third of the range. A run that saved the front-end nodes showed the output difference settling to about -0.3 V within 30 us of the RSTN release. A run with the clock held showed -19 mV, and a run with the clock running and no reset showed 0.2 mV. While RSTN was low the comparator was held, so every P2 applied the same DAC polarity to Cs and drew a steady differential current from the front end. With its pseudo-resistors shorted for reset, the front end then held about 2.5 mV across its inputs, which the feedback multiplied by (Cin + Cf)/Cf, about 106, once the pseudo-resistors opened. The DAC gating now keeps both DAC switches open while RSTN is low (nand3 with RSTN), and the offset fell to -18 mV at tt. The chain bench now prints the bitstream's mean as offset_pct, held by the project's row chain_offset. Runs: chain at the three corners in CI, and 240-cycle chain runs at tt with the front-end nodes saved.
- **Chain run past its limit on the extracted front end.** A 1,024-cycle chain run at ss_cold stopped at its 20-minute limit on a loaded machine. The extracted front end holds 138 MOS fingers against 54 instances in its schematic, and 144-cycle probes at ss_cold took 1.24 s a cycle against 0.83 s with the schematic front end. The chain's limit is now 45 minutes. Merging parallel fingers in a netlist of the project's own, through signoff's `extracted` key, is the way to bring the cost back. Runs: chain at ss_cold, and 144-cycle chain runs with and without `--schematic`.
- **SNDR records stopped by their run limits.** With the crossed corners and CI sharing the machine, the 4,096-cycle sndr_modulator runs passed their 30-minute limit, and the sndr_chain runs were stopped at 70 minutes to leave CI the cores, so no whole-channel record exists yet. The limits are now 90 and 240 minutes. Runs: make sndr at tt and ss_cold.

- **Channel SNDR 4 to 9 dB below the ideal loop, open.** The 4,096-cycle sndr_chain records gave 63.0 and 64.2 dB at tt and ss_cold on e3374b2, and 61.5 and 65.2 dB on fa4c01f, against 70.3 dB for the ideal loop and 68.8 and 66.6 dB for the modulator alone. On e3374b2 the bitstream's mean moved from -0.04 over the whole record to -0.09 over its second half, so the front end was still settling from reset, and the power-up repair removed that drift (mean +0.005 in a 2,048-cycle run). Two 2,048-cycle diagnostic runs outside the product, one with the front end's VCM from an ideal source and one with ideal buffers between the front end and the modulator, gave no better SNDR than the channel as built, so neither the shared VCM nor the sampling kick sets it. At tt the third harmonic of the record (-65.4 dBc) matches the front end's own compression (frontend_gain's -56.7 dB at full scale, about -63 dB at -3 dBFS), which is the open row fe_hd3. Runs: sndr_chain at tt and ss_cold on e3374b2, 58f0d2c and fa4c01f, and the three 2,048-cycle diagnostic decks at tt. On f249d79, with the new step control and the front-end benches' clock fixed, the records give 65.7 and 64.6 dB, 4.6 and 5.7 dB below the ideal loop and about 4 dB below the modulator alone. At tt the third harmonic is -71.0 dBc, and bin 2 (312 Hz) holds -72 dBc against -113 dBc for the modulator alone, which points at the front end's output offset from the reset release (about -22 mV at the modulator input) still settling through the high-pass corner during the record. Runs: make sndr on f249d79, and the tt chain deck of CI f249d79 with the front-end outputs saved.
- **Channel released from reset before the trim replica settles.** The datasheet gave only the front end's input settling, 25 us after a 100 us supply ramp, which read as if RSTN could rise then. With RSTN released 50 us after the end of the ramp, VRES fell to 0.4 mV at ss_cold and stayed below 50 mV for 190 us, the front end's output stood at -289 mV 30 us after the release and -345 mV at the end of the run, and the bitstream's mean read -83 % of full scale. VRES also fell to 8 mV at tt and 165 mV at ff_hot. As the bias starts during the ramp, the trim replica's gate is pulled up to about 0.9 V and then falls on the replica's 1 nA sink, which takes 0.28 to 0.56 ms after the end of the ramp over the locked corners and twelve crossings. RSTN low holds VRES up and leaves the replica alone, so an early release hands the servo a target 0.36 to 0.57 V too high, and it drives VRES to 0 V, which opens the pseudo-resistors. The circuit is unchanged. The datasheet now asks for RSTN low until 1 ms after VDD reaches 1.62 V, at power-up and after every interruption, and frontend_powerup prints the replica's settling before its release and the spread of VRES after it, held by the rows powerup_replica and powerup_vres. With the release 1 ms after the start of the ramp, the bitstream's mean was 0 % at every locked corner and crossing. Runs: make powerup on fcd2713, the early releases of its bench on c7e3c48, and frontend_powerup at tt, ss_cold and ff_hot.
- **Power-up rows read as unmeasured.** In the first run of the power-up bench (make powerup on 5b1af35), cycled_vres read "not measured", because signoff took 0.73 mV against a 25 mV limit for a figure missing its unit prefix, while release_vres at 1.58 mV passed. The bench now lists vres_spread_mv as printed in mV, in both configurations. In the second run (fcd2713) the replica's check printed an "error:" line where the replica had not settled by an early release, which voided those runs and left their bitstream figures out. It now prints a plain note and leaves only the settling figure out, so a row on that figure still fails. Runs: make powerup on 5b1af35 and fcd2713.

## Decimator and flow

- **Droop read 2.718 dB at 5 kHz against 2.734 dB for the filter.** The bench first referred the words' tone to the amplitude fed to its ideal second-order loop. The loop's one-bit quantizer puts 0.017 dB more tone into the bitstream than its input carries at 5 kHz (0.001 dB at 1 kHz), and more dither made it worse, not better. The bench now reads the tone from the bitstream itself and gives 2.735 dB against 2.734 dB for sinc3 alone. Runs: benches/decimator.py on the first RTL, and a sweep of the loop's dither outside the bench.
- **The last word of a segment was filed under the next.** At a reset inside a stimulus, the testbench's stimulus process moved to the next segment at the same falling edge at which the monitor read the word, and in Icarus the monitor ran second. The segment now changes 10 ns after the edge. Run: a hand-written 384-cycle stimulus in Icarus.
- **ABC ran with no period target.** The flow takes ABC's period from the SDC with a pattern that matches only a literal number, and the SDC gives the period as a Tcl variable, so clock_period.txt came out empty. config.mk sets ABC_CLOCK_PERIOD_IN_PS. The netlist did not change. Run: the first trial flow.
- **A clean DRC or antenna report is an empty file.** 5_route_drc.rpt, drt::check_drc and check_antennas -report_file write nothing when clean, and drt::check_drc prints no count. flow/flow.py fails on a missing report and reads an empty one as zero. Run: a trial flow and a probe script.
- **check_setup flagged the reset input.** An input with only a set_max_delay is reported as missing its input delay, although OpenSTA times the path. The SDC gives rst_n an input delay of zero. Run: a probe SDC without it.
- **The flow ignores openroad on PATH.** Outside a Nix shell, OPENROAD_EXE defaults to a path under the flow's own tools folder. A fault test with a stand-in openroad needs OPENROAD_EXE set. Run: the failure test with a stand-in openroad.
- **lfp left unconstrained by a false path.** With lfp declared a false path, the first synchroniser flop's data input had no constraint, and flow.py failed on check_setup's warning of an unconstrained endpoint. lfp now has an input delay, a 10 ns bound on its spread and no hold check, as rst_n has, and its bound is met by 9.39 ns at the slow corner. Run: the flow bench through signoff sim on the working tree over 9dadb29.

## Model

- **Decisions overlapped in integrator 2's output.** The first parameter run stopped with "decisions overlap": the comparator decided high at -1.40 mV and low at -0.38 mV, both read at the end of P1. The comparator decides in the first nanoseconds of P1, while integrator 2 is still settling from a large step (the -1.40 mV cycle followed a step of +212 mV). The comparator's threshold is now the middle of the widest gap that leaves the fewest decisions unexplained, and the count is printed as comparator_misfits (one or none in these runs). Run: model_agreement at tt, dc_input -0.4.
- **The planted slip left no model.** With integrator 1's Ci at half size, integrator 2 clipped near +-1.5 V for most of the parameter run, and the fit of its difference equation left 148 mV rms, so the bench stopped without a figure. The fit now keeps the widest range of outputs in which the equations hold to 80 uV rms, or the best range within 5 mV rms, and an output whose run went beyond that range is limited at the extreme that it reached. Run: model at tt on a patched copy.
- **One-sided overload clipped the model at -0.29 V.** The parameter run first ended in an overload of +0.8 V only, so integrator 1 clipped on its positive side and the negative limit was taken as the lowest output seen (-0.29 V), which lies inside normal operation. The model then gave 49.8 dB. The overload now drives each way for 24 cycles, and a side that never left the linear range is held within the supply only. Run: model at tt.
- **First decision taken from the wrong run.** With the reset states and first decision taken from the parameter run's tone, model_agreement at ss_cold started on a zero where the transistors started on a one, at both inputs, and the counts differed by two (0.488 % against 0.5 %). The first strobe sees integrator 2 within microvolts of zero, so the decision depends on the input. The agreement bench now starts its parameter run at its own DC input for 16 cycles, and every point differs by one count or none. Run: model_agreement at every corner through signoff sim, before and after.
- **Parameters depend on signoff's ngspice settings.** The same deck run by hand and through signoff gave different decisions from cycle 1, because signoff's .spiceinit sets ngbehavior=hsa and numdgt=10. The model's decks run only inside signoff's benches, so parameters and transistor runs share those settings. Run: the parameter deck at tt by hand and through signoff sim.

- **Transistor record one cycle later than the model's.** The SNDR deck stopped 0.75 of a period after its last cycle, which left 4,099 rising edges after the release, so its last 4,096 bits began one cycle after the model's record of the same tone. It now stops 0.25 of a period after, and at a phase of 0 the model run beside each record gives exactly the figures of the model bench. Run: sndr_modulator and sndr_model at tt, 24-cycle checks at three phases.
- **Ideal loop at the wrong phase.** spectrum.py built its ideal-loop record from a sine of phase 0 whatever the deck's phase, so ideal_sndr_db and sndr_loss_db at 90 degrees were taken against the wrong record. The post-processing now takes the deck's phase. The transistor figures were never affected. Run: make sndr at 90 degrees.
- **Series voltage probe read the OTA noise 1.7 times too high.** In the .noise deck of integrator 1's OTA a voltage source in series with the gates also charges the pair's 0.86 pF of gate capacitance through the network, which the OTA's own noise never does, and it read 19.15 uVrms against 11.31 uVrms from 0.1 Hz to 10 kHz at tt. The deck now drives a differential current across the input pair's channels and divides by gm, which agrees within 0.6 % with a gate probe in a purely resistive loop. Run: model/ota_noise.py at tt by hand, with both probes.
- **Threshold in the middle of a wide gap.** The parameter run holds few decisions within a few millivolts of zero, so the middle of its widest gap put the threshold at +3.08 mV at tt. On the held-out 0 dBFS tone the circuit decided a one at integrator 2 outputs of +0.14 to +2.6 mV, and the model's threshold got 7 of 1,024 decisions wrong, beyond the 1 in 256 allowed. The parameter run held a single decision within 4 mV of zero at tt and none at ss_cold, where the held-out run held about fifteen. Of the thresholds that leave the fewest misfits, the one nearest zero is now taken, at most 10 uV inside its gap. A first version stood a quarter of the gap inside and still put the threshold at 1.08 to 1.39 mV at tt. A comparator that sees integrator 2 before its last step settles was tried too, with that share read 0.5 ns after the falling edge: it was 0.3 % at tt, but at ff_hot the latch's kickback had already moved integrator 2 by millivolts at that instant, and the model then got five decisions wrong in 1,024 at ff_hot against one without it, so it was left out. Runs: model_fidelity at each corner through signoff sim, with each version.
- **Overload cycles narrowed integrator 2's window.** At ss_cold the fit held integrator 2 only to 0.64 V, because the first cycle of the +0.8 V overload stepped integrator 2 by 0.68 V with integrator 1 at 0.44 V, and it slewed there. No in-range signal takes such a step, so the overload now gives only the limits, and the fit takes the tone and DC cycles. Run: model_fidelity at ss_cold, and the parameter run's cycles read by hand.
- **Integrator 1's window short of a full-scale tone.** Fitted over the tone and DC cycles alone, integrator 1 held over 0.37 to 0.39 V, while a 0 dBFS tone takes it to 0.41 to 0.43 V (make sweep on the working tree over 9dadb29, which marked -2 dBFS and above as outside). Taking the overload into integrator 1's fit widened its window to 0.88 to 1.03 V but doubled its in-band residual on the held-out tone (8.7 to 21.6 uV at tt), since the overload's large outputs pulled the compression terms. Eight cycles at +0.6 V and eight at -0.6 V after the DC now take integrator 1 to 0.97 to 1.24 V, and a fit over those cycles holds to 0.71 to 0.97 V with 8.2, 8.6 and 6.9 uV in band at tt, ss_cold and ff_hot. Runs: parameter runs with the push at each corner by hand, fitted against the held-out runs of model_fidelity.
- **Overload decisions counted as misfits.** With the push in the parameter run, one decision at tt (cycle 261) and one at ss_cold (cycle 260) came out a one where integrator 2 read -0.48 V and -0.07 V at the end of P1: it had stepped by 1.6 V and 1.3 V in the overload and was still slewing when the comparator strobed. The threshold and its misfits now come from integrator 2's fitted cycles only. Runs: model at tt and ss_cold.
- **Integrator 2 compresses beyond about 1 V at ss_cold.** The held-out tone's start from reset takes integrator 2 to 1.16 V at ss_cold, while the parameter run reaches 0.8 to 1.06 V and the fit holds to 0.78 to 0.96 V. Beyond that its output compresses hard and saturates at about 1.48 V, which no fifth-order term follows to the kT/C step. Three parameter runs were tried to widen the window (steps from rest to +-0.4 V, DC at +-0.43 V, steps to +-0.42 V), and the loop's own chaos left each with a different reach, from 0.8 V to a deep saturation. The held-out run therefore marks its swing as outside the window at ss_cold. Integrator 2's residual enters the band through a first difference, and its in-band share there was 1.4 uV against 26 uV of kT/C noise. Runs: three 256- to 273-cycle parameter runs at ss_cold, tt and ff_hot by hand, and model_fidelity at ss_cold.
- **The held-out fault first broke the fit.** A starved integrator 2 with its bias mirror at a fifth or at 0.3 of its width followed no difference equation (20 to 24 mV of residual), so the model's bench stopped with an error, which is no catch. At half the width the fit holds over 0.18 to 0.29 V, and model_fidelity read in-band ratios of 5.28 at tt, 5.62 at ss_cold and 0.16 at ff_hot, with 5.5, 9.25 and 2.25 misfits per 256, while modulator_density at tt and +0.5 read 0.049 %, as without the slip. At ss_cold integrator 2's compression then turned over inside its limits, which stopped the bench with an error; such a fit is now made again without the compression, and fit_ratio (1.67 there) tells how far it is off. Runs: model_fidelity at each corner on patched copies, and modulator_density at tt on the half-width copy.
- **LFP record one word short.** The decimator holds valid low until its first whole LFP word, at edge 1,026 after the release, so a record sized for partial words from the start ended one word short and the bench failed. The record now runs four words longer than it keeps. Run: model at tt.

## Simulation cost

- **Modulator runs at twice their budget.** A 64-cycle profile of modulator_density at ss_cold (ngspice `rusage`) took 0.46 CPU s a cycle, about 8 minutes for the 1,024-cycle run against 4. It had 193 timepoints a cycle at 3.5 iterations each, and 72 % of the time went into loading the 207 transistors. Of the points, 77 sat in the 16 ns after the falling edge, where thirteen strobe breakpoints each restart the step at a tenth of their spacing, and 65 were held by the 20 ns step limit in the quiet half periods. Seven breakpoints (0.5 ns apart up to 2 ns, then 3, 4 and 6 ns) and a 40 ns step limit take about 20 % of the iterations away, and trtol=10 about 12 % more, with the same integrator swings within 1 %. The bitstreams of the 64 cycles differ in 2 to 8 decisions from the old settings, as any change of step does in a loop that feeds back its own decisions. With trtol=10 the crossed run at ff, 1.62 V, 70 C and dc_input 0.5 gave one BS transition at a rising CLK edge: the solution took steps of 0.38 and 0.62 ns across the strobe's fall, RESETB rose while the strobe still read high, and the SR latch flipped. The old settings had no such edge in the same 24 runs. trtol is back at its default, and the breakpoints and the step limit stay. Runs: 64-cycle profiles of modulator_density at tt and ss_cold with seven sets of options, and make crossed.
- **SR latch flipped at a sampling edge with the default trtol.** The 4,096-cycle sndr_chain record at tt on 58f0d2c had one BS transition 0.2 ns after a rising CLK edge. SETB had set the latch at the falling edge, and within one 0.42 ns step the strobe fell from 1.8 to 0.09 V, SETB rose and BS fell, with RESETB high throughout. The same step sizes at the rising edge held with the old settings too, so this is not the breakpoints' doing alone. Eight breakpoints in the 3 ns after each rising edge (0.25 ns apart up to 1.5 ns, then 2 and 3 ns) keep the step there near 0.1 ns, at about 7 % more iterations. Runs: sndr_chain at tt and ss_cold on 58f0d2c, and a 64-cycle profile of modulator_density at tt. Runs: 64-cycle profiles of modulator_density at tt and ss_cold with seven sets of options.
- **Trim search took most of a front-end run.** The sixteen AC sweeps took 62 CPU s in the ss_cold highpass deck, the codes where the elements are nearly off being the slowest. A binary search from codes 7 and 8 needs five or six sweeps, and the whole highpass run of that deck took 26 s. Runs: frontend_highpass at ss_cold over 8 samples, old and new search.
- **A trim sweep solved to a flat 34 dB.** In that run, sample 2's sweep at code 4 gave a flat 34 dB response from 0.01 Hz to 1 kHz, which reads as a corner below 0.01 Hz, between 6.0 Hz at code 3 and 1.3 Hz at code 5. The same deck with KLU gave 2.69 Hz at code 4, so Sparse 1.3 had failed on that matrix. The sixteen-sweep search had passed over it, but the first binary search took code 3 and read 6.0 Hz, outside the 5 Hz limit of highpass_mismatch. A sweep whose gain at 1 kHz is more than 3 dB from 40 dB is now taken as a failed solve, and the search then sweeps every code and passes over the failed ones. KLU is not used in the front-end decks, because the same trim search took over four times as long with it. Runs: frontend_highpass at ss_cold over 8 samples, and the deck of sample 2 with every code printed, with Sparse 1.3 and with KLU.
- **Extracted front end 1.6 times the cost of its schematic.** Magic's netlist holds 138 transistor fingers, 102 capacitor units and 1,331 wire capacitors, against 54 transistor instances in the schematics, and a 48-cycle chain run at ss_cold took 53 s of analysis against 33 s with the schematic front end. `tools/reduce_extraction.py` merges the parallel fingers and units into devices with m (55 transistors and 14 capacitors), keeps every wire capacitor, and is the netlist that signoff simulates through the `extracted` key. fe_loop_pm and fe_cmfb_pm at ss_cold read 92.91 and 61.23 deg on it, against 92.92 and 61.23 deg on Magic's netlist. Runs: 48-cycle chain runs at ss_cold, and frontend_stability at ss_cold on both netlists.
- **Modulator runs still 1.7 times their budget.** CI fa4c01f took 6.7 minutes a 1,024-cycle run and 199 CPU minutes in all (185 alone in CI c8b6d58), against 180 before the model's runs. `rusage` of a 64-cycle modulator_density deck at tt gave 44,194 Newton iterations over 12,214 timepoints, 769 of them rejected, with 74 % of the analysis in device loading and 1,177 equations. Newton iterations of the same deck under other options: trtol=10 40,991; no breakpoints 40,500; an 80 ns step 42,512; reltol=2e-3 38,517; abstol=1e-11 43,928; vntol=1e-5 43,538; maxord=3 45,302; chgtol=3e-14 38,291; chgtol=1e-13 34,718 (2 rejected points); chgtol=1e-13 with the 80 ns step 32,482; and with the rising-edge breakpoints 0.5 ns apart 28,913. reltol was left at its default, because it also sets Newton's tolerance on every node. The integrator swings of these runs agree within 1 %, and after the reset release their decisions match the old settings' up to cycle 55 at tt and to cycle 70 at ss_cold and ff_hot, apart from the first decision after reset at tt, which is taken on a zero input. A set with five strobe breakpoints (0.5, 1, 2, 4 and 6 ns) left one strobe undecided in the crossed density run at ff, 1.62 V, 70 C, dc_input -0.5: on a 0.4 mV input, with steps of 0.27 to 0.6 ns from 1 ns into the strobe, the latch nodes alternated about their balanced level for the whole strobe. The seven strobe breakpoints stay. With them the 24 crossed density runs and the 20 of CI f249d79 had no late edge and no undecided strobe, and the 4,096-cycle modulator records gave 69.9 dB at tt and 68.6 dB at ss_cold. In the density runs of CI f249d79 the steps in the first 1.5 ns after each rising edge stayed at 0.22 ns or less, against the 0.42 ns step that once let the SR latch flip. The chain's record was also cut to 512 cycles, one whole period of its tone. CI f249d79 took 133.6 CPU minutes, at 4.3 minutes a modulator run. Runs: 64-cycle modulator_density decks at tt, ss_cold and ff_hot under twenty-six sets of options, `signoff sim crossed/crossed.toml modulator_density` with five and with seven strobe breakpoints, sndr_modulator at tt and ss_cold, and CI f249d79.
- **CI over its CPU budget on a slower machine, open.** CI 3a7f8be and CI 4be6da4 exited 0 but took 323 and 329 CPU minutes and 71 and 73 minutes of wall time, against 180 CPU minutes. Their simulations are those of CI 469792e (141 CPU minutes) with two more nodes saved in frontend_powerup, and they gave the same figures. Every bench took 2.2 to 2.7 times as long, the Icarus decimator bench too (24 s against 9 s, and 25 s alone on an idle machine after the run), so the machine of these runs was slower. The transistor runs have not been cut to fit such a machine. Runs: .ci/run on fresh clones of 3a7f8be and 4be6da4, and the decimator bench alone.
