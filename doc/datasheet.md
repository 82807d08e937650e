# anadem-channel datasheet

The channel takes a differential electrode signal through 9.6 pF input capacitors (24 units of 400 fF, the unit of the feedback capacitor) into a capacitive-feedback front end with a gain of 100. Its output drives a second-order switched-capacitor delta-sigma modulator clocked at 640 kHz with a one-bit quantizer, so the bitstream BS carries the signal at an oversampling ratio of 64 in a 5 kHz band. Full scale is +-4 mV at the input, +-0.4 V differential at the front-end output, and 0.8 of the modulator's 0.5 V differential reference. The front end is drawn, and every figure of a bench that includes it comes from the netlist extracted from its layout, with the other blocks on their schematics. The sinc3 decimator turns BS into 12-bit words at 20 kS/s. The specification's SNDR comes from a real-number model of the modulator whose parameters are taken, at each corner, from runs of the modulator on transistors. All simulations are ngspice runs on the sky130A PDK models.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Clock | 640 kHz; BS changes a few ns after the falling edge and is sampled at the rising edge |
| VREFP, VREFN | 0.97 V and 0.47 V |
| VCM | 0.72 V, made on chip from VREFP and VREFN |
| Trim | 4-bit static code, chosen at each corner for a 1.6 Hz corner |
| Words | 12 bits at 20 kS/s, offset binary, from the sinc3 decimator on the same clock |
| Reset hold | RSTN low while the supply comes up and until 1 ms after VDD has reached 1.62 V, at power-up and after every interruption of the supply |

## Pins

| Pin | Direction | Level or meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | electrode, +-4 mV full scale differential |
| CLK | input | 640 kHz, 0 or VDD |
| RSTN | input | low resets the modulator and speeds the front end's settling; low through power-up for the reset hold of the operating conditions |
| VREFP, VREFN | input | 0.97 V and 0.47 V |
| TRIM3..TRIM0 | input | static trim code, TRIM3 the MSB |
| BS | output | bitstream, changes a few ns after the falling CLK edge and is sampled at the rising edge |

The decimator's pins:

| Pin | Direction | Meaning |
|---|---|---|
| clk | input | the modulator's CLK |
| rst_n | input | asynchronous, active low; clears every register, selects the 12-bit words and sets dout to 2048 |
| lfp | input | static host pin: low for 12-bit words at 20 kS/s, high for 16-bit words at 2.5 kS/s |
| bs | input | BS, sampled at the rising edge of clk |
| dout[15:0] | output | word, offset binary, changes at a rising edge of clk and holds for 32 or 256 cycles; dout[15:12] is zero for 12-bit words |
| valid | output | high for one clock cycle after each new word |

## Front end

We use a fully differential telescopic OTA with a pfet_01v8_lvt input pair (48/2 each, 96 um2 for flicker noise) in weak inversion at 2 uA a device. The input pair's n-well is tied to VDD, which raises its VSG and gives the output room to swing +-0.2 V a side around VCM at ss_cold and at the typical corner. The NMOS loads are 100 um2 at about 0.25 V of overdrive, so their gm stays near a quarter of the inputs'. A differential-difference amplifier compares OUTP and OUTN with VCM and drives the load gates. Its degeneration resistors are strings of twenty straight res_high_po segments (about 1 Mohm each), which can be drawn inside the core.

The input common mode equals the output common mode, because the pseudo-resistors carry no DC current, so the room above the positive full-scale peak is VSG(input) less 0.2 V, shared by the input device and the PMOS cascode. At 70 C that room shrinks to about 0.23 V at the fast corner, and the output compresses there: frontend_gain prints the third harmonic of a full-scale 1 kHz tone (hd3_db) and the margin from the full-scale peaks to the level where the incremental gain has fallen 1 dB (headroom_mv). The project's row fe_hd3 asks for -50 dB at 0 and 70 C and 1.62 and 1.98 V at every corner, and it is not met at 70 C (figures in the table below). Sizing alone could not reach it without failing the noise row, a two-stage OTA that met it is not taken because the specification names a telescopic OTA, and a lower common mode for the whole channel does not move the top of the swing. The row is out of reach inside the topology (doc/failures.md).

The feedback path on each side is two pseudo-resistor elements in series, and each element is two pfet_01v8 devices (0.42/8) in series with the well at their mid node. Cf is four 400 fF MIM capacitors in series (100 fF in all), and every node of the element chain sits on one of their taps. Each device then sees a quarter of the output swing, and no mid node lags the signal. The gate of each element is driven by an lvt NMOS follower whose input is the element's mid node. The follower's body is tied to its source in its own deep n-well, which brings its gain to 0.98, so the element's VSG holds while the output swings and the I-V curve stays odd. Two elements in series also halve the end-junction conduction that would otherwise floor the corner near 1.7 Hz at 70 C.

The follower current comes from VRES, which a servo in trim_dac sets so that a master follower reproduces the gate level of a replica element at about 1 nA, less (code + 1) steps of 25 mV on a 1 Mohm res_high_po. Each step roughly halves the element current. While RSTN is low, VRES is pulled up to within about 0.3 V of VDD (1.5 V at tt, against the servo's output device), an inverter that trips near 1 V pulls RSTB low, and an lvt PMOS across each element turns on with about 0.7 V of gate drive. The OTA inputs then reach VCM within 25 us of the end of a 100 us supply ramp at every locked and crossed corner (frontend_powerup). The channel is not ready at that point, because the trim replica settles later, so RSTN must stay low for the whole reset hold of the operating conditions (Power-up and reset). Reset adds about 31 uA to the supply current while RSTN is low (tt).

The trim search is one file, benches/trim_search.inc, included in the control block of every front-end bench and of the chain bench. An AC run steps the code and keeps the one whose corner lies nearest 1.6 Hz in log terms.

A sustained full-scale tone moves the OTA input common mode by a few millivolts at steady state. That common mode has no feedback but the pseudo-resistors, so it settles with a time constant near 10 s. frontend_drift measures that time constant by AC, runs the transient with and without the tone, and extrapolates the difference to steady state from its level and slope.

The front end's noise is a .noise estimate of the extracted front end with the modulator's switches static, and its supply current is read at its own supply pin from a second copy of the channel's blocks in the noise bench. The noise efficiency factor uses the front end's own current and the 10 Hz to 5 kHz band. Figures from CI f249d79:

| Corner | Noise, 10 Hz to 5 kHz | Density at 10 Hz | at 100 Hz | at 1 kHz | Front-end current | NEF |
|---|---|---|---|---|---|---|
| tt | 6.36 uVrms | 569 nV/rtHz | 215 nV/rtHz | 88.5 nV/rtHz | 8.04 uA | 9.83 |
| ss_cold | 6.52 uVrms | 582 nV/rtHz | 221 nV/rtHz | 90.8 nV/rtHz | 6.59 uA | 10.0 |
| ff_hot | 6.25 uVrms | 560 nV/rtHz | 212 nV/rtHz | 87.0 nV/rtHz | 10.3 uA | 9.57 |

![Front-end gain against frequency](frontend_gain.png)

![Input-referred noise density](frontend_noise.png)

The two plots are written by `tools/plots.py` (`make plots`) from runs of frontend_highpass and frontend_noise at tt on 21227fa, on the extracted front end after the trim search. The gain is the trimmed AC response at gmin 1e-16 S, with a second sweep from 1 kHz to 100 kHz. Its corners, 3 dB below the gain at 1 kHz, are 1.52 Hz and 11.1 kHz. The noise density is the .noise estimate.

The front end runs from the operating point in every bench, because at 50 fA an element needs seconds to settle the inputs. Benches set gmin to 1e-15 S or lower, and frontend_highpass takes the corner again at a tenth of that value to show that gmin does not set it.

## Front-end layout

![Layout of the front end](frontend_layout.png)

`layout/frontend.py` draws the whole front end from rectangles with klayout.db, taking every device size from the schematics, and `make` writes build/layout/frontend.gds. It covers 54,236 um2 (about 219 x 248 um), most of it the MIM array. Cin and Cf come from one array of 400 fF units (14.15 um square), eight by eight with a ring of dummies, in which the Cf units sit in the centre and the two sides' Cin units are interdigitated. The input pair is a common-centroid ABBA/BAAB quad with dummies at both ends, and the NMOS loads and PMOS cascodes are interdigitated. The two sides' routing is mirrored, and the Cf tap risers run beside their own chain's units, so the parasitic load on a tap from anything off its chain is about 21 to 25 fF.

The drawn block has zero DRC errors in the kit's KLayout deck and in Magic, matches its schematics in LVS, and gives the extracted netlist. `tools/reduce_extraction.py` merges that netlist's parallel fingers and capacitor units into multiplied devices and keeps every wire capacitor. Each merged device carries the kit's mult equal to its m, so that it draws the mismatch of its whole area rather than one finger's. The channel benches simulate the result through signoff's `extracted` key. frontend_matching reads the centroids of the input pair, Cin and Cf from the GDS (offset 0 um against 0.1 um) and the side-to-side Cin/Cf ratio from the extracted capacitor network (0.0019 % worst against 0.5 %, CI f249d79). The PNG is written by `tools/layout_png.py` from the GDS.

## Modulator

Integrator 1 samples the front-end output on 250 fF in P1 and integrates onto 1 pF in P2, so its input and DAC gain is 0.25. The same capacitor serves as the DAC capacitor, which keeps the mean charge drawn from the front end small in band. Integrator 2 samples integrator 1 with gain 1 and takes its DAC charge from the quarter taps of the VCM divider (0.845 V and 0.595 V), which gives the DAC half the gain on the same capacitor. Both use a folded-cascode OTA with a 200 um2 nfet_01v8_lvt input pair and a switched-capacitor CMFB referred to VCM. Switches are lvt transmission gates with bottom-plate sampling on the delayed phases.

Each integrator samples in P1, the CLK-low half, and integrates and takes its DAC charge in P2, the CLK-high half. The StrongARM comparator evaluates while P1 is high, when integrator 2 holds its output, and is back in precharge before P2 rises. Its set and reset are gated by the strobe and its latch runs on a strobe two inverters later, so a late regeneration cannot reach the SR latch, and the SR latch holds the decision through P2. The DAC switches therefore see one decision for the whole phase and never overlap, and BS changes a few ns after the falling CLK edge, half a period from the rising edge on which the decimator samples it. The longest decision in the density and chain runs of CI f249d79 took 1.7 ns at tt, 4.0 ns at ss_cold and 1.0 ns at ff_hot, and 7.6 ns at the crossed corners (fs, 1.62 V, 0 C, make crossed on f249d79). No strobe of those runs was left undecided. RSTN low shorts both integrating capacitors, holds the comparator in precharge and keeps both DAC switches open. A held decision would otherwise apply one DAC polarity every cycle and draw a steady differential current from the front end, which keeps the resulting input offset, multiplied by about 106, once its pseudo-resistors open.

## Converter on transistors

`make sndr` records the bitstream of the modulator alone (driven as in modulator_density, through 10 kohm and 4 pF a side) and of the whole channel for 4,096 cycles after the reset release, with a coherent -3 dBFS tone at 1,093.75 Hz (7 periods), at tt and ss_cold. `benches/spectrum.py` samples BS at the rising CLK edges, as the decimator does, and gives the SNDR in the 5 kHz band, the second and third harmonics, and the SNDR of an ideal difference-equation loop with the same gains on the same record.

| Record | SNDR | HD2 | HD3 | Ideal loop | Late BS edges | Longest decision |
|---|---|---|---|---|---|---|
| modulator, tt (schematic) | 69.9 dB | -90.4 dBc | -77.3 dBc | 70.3 dB | 0 | 1.7 ns |
| modulator, ss_cold (schematic) | 68.6 dB | -86.9 dBc | -86.2 dBc | 70.3 dB | 0 | 5.7 ns |
| channel, tt (extracted front end) | 65.7 dB | -77.2 dBc | -71.0 dBc | 70.3 dB | 0 | 1.5 ns |
| channel, ss_cold (extracted front end) | 64.6 dB | -82.9 dBc | -75.7 dBc | 70.3 dB | 0 | 4.0 ns |

These records come from `make sndr` on f249d79, and every strobe of them decided. The modulator's two records were run again on 21227fa, whose modulator is unchanged, and gave 69.85 and 68.59 dB, the same figures. The ideal loop gives 70.3 dB on this record and 67.4 to 71.0 dB over twenty tone phases. The modulator's records lie 0.4 dB (tt) and 1.7 dB (ss_cold) below it. The first circuit gave 31.6 dB at tt on the same record, because its comparator decided during P2.

The channel's records lie 4.6 dB (tt) and 5.7 dB (ss_cold) below the ideal loop and 4.2 and 4.0 dB below the modulator alone. At tt the third harmonic is -71.0 dBc against -77.3 dBc for the modulator alone, and it is the front end's own: frontend_gain gives -56.7 dB for a full-scale tone at tt in CI f249d79, about -63 dB at -3 dBFS, which is the compression that the row fe_hd3 holds open in signoff/pending. A second share sits in bin 2 of the record (312 Hz, -72 dBc at tt against -113 dBc for the modulator alone). The record starts 12.5 us after the reset release, and this points at the front end's output offset from the release (about -22 mV at the modulator input), which settles through the high-pass corner: in the tt chain run of CI f249d79, read with the front-end outputs saved, it moved by -3.7 mV/ms over the first 0.8 ms after the release. Both records meet the 60 dB of the sndr_chain row in sndr/sndr.toml.

The figures move with the simulator's settings by a few dB. On fa4c01f (chgtol at its default, a 40 ns step, rising-edge breakpoints 0.25 ns apart) the modulator gave 68.8 and 66.6 dB and the channel 61.5 and 65.2 dB. On 58f0d2c, without the rising-edge breakpoints, the modulator gave 69.9 dB at tt and 65.8 dB at ss_cold. With trtol=10 (the decks of ce1cc16) the modulator gave 72.1 and 72.3 dB, and with thirteen strobe breakpoints and a 20 ns step 72.2 and 65.3 dB (f8bab6d). trtol is at its default because the looser setting let a crossed-corner run flip the SR latch at a sampling edge (doc/failures.md).

## Model

The specification's SNDR is taken from a real-number model of the modulator (`model/modulator_model.sv`), run in Icarus with the decimator's RTL behind it. Each integrator is one difference equation a clock cycle, with a gain for its input and its change when the decision repeats, a cubic input term, one step for each DAC polarity, a leak, a step left by the previous decision, a compression of its output by third- and fifth-order terms, and output limits, and the comparator compares integrator 2's held output with a threshold. The README gives the equations. Every parameter is taken, at the corner and mismatch sample of the run that uses it, from one 273-cycle run of the modulator level as wired (`spice/modulator.spice` on its schematic blocks), driven from reset with a -3 dBFS tone, then DC at 1.05 and 1.5 of full scale each way, then twice full scale each way, so that a slip in that file reaches the model. The fit holds over each integrator's window, the largest output over which its residual stays within the kT/C noise at its input. The kT/C noise of each sampling capacitor comes from its simulated capacitance and the corner's temperature. The parameters at each corner come from the model bench:

<!-- model parameter table: written by tools/model_table.py from the run folders of a signoff run -->
Figures from run: CI 4be6da4, 2026-12-22.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Integrator 1 input gain | 0.25312 | 0.25535 | 0.25106 |
| Integrator 1 input gain change when the decision repeats | -1.60e-05 | +1.16e-05 | +1.57e-05 |
| Integrator 1 cubic input term (1/V^2) | -4.85e-04 | -4.11e-04 | -4.60e-04 |
| Integrator 1 step for a one, for a zero | -126.54, +126.55 mV | -127.67, +127.67 mV | -125.43, +125.43 mV |
| Input offset | -0.0026 mV | +0.0031 mV | -0.0120 mV |
| Integrator 1 leak a cycle | 0.99992 | 0.99987 | 0.99981 |
| Integrator 1 step left by the previous decision | +0.004 mV | +0.036 mV | -0.024 mV |
| Integrator 1 output compression C3 (1/V^2), C5 (1/V^4) | -2.17e-03, +3.34e-03 | -2.14e-03, +2.55e-03 | -1.79e-03, +1.84e-03 |
| Integrator 1 fitted window | +-0.713 V | +-0.719 V | +-0.974 V |
| Integrator 1 output limits | -1.539 to +1.530 V | -1.470 to +1.469 V | -1.607 to +1.571 V |
| Integrator 2 gain | 0.99645 | 0.99213 | 0.99753 |
| Integrator 2 gain change when the decision repeats | -5.72e-06 | +5.94e-05 | +6.93e-05 |
| Integrator 2 cubic input term (1/V^2) | +1.65e-03 | +7.58e-03 | +1.09e-03 |
| Integrator 2 step for a one, for a zero | -249.16, +249.16 mV | -248.20, +248.21 mV | -249.33, +249.33 mV |
| Integrator 2 leak a cycle | 0.99962 | 0.99953 | 0.99961 |
| Integrator 2 step left by the previous decision | -0.002 mV | -0.010 mV | -0.010 mV |
| Integrator 2 output compression C3 (1/V^2), C5 (1/V^4) | +1.25e-04, -1.12e-04 | +7.04e-04, -6.06e-04 | -1.06e-03, +1.72e-03 |
| Integrator 2 fitted window | +-0.784 V | +-0.824 V | +-0.963 V |
| Integrator 2 output limits | -1.580 to +1.577 V | -1.515 to +1.513 V | -1.621 to +1.623 V |
| Comparator threshold at integrator 2 | +0.00 mV | +0.00 mV | +0.00 mV |
| Comparator misfits in the parameter run | 0 (0.00 per 256) | 0 (0.00 per 256) | 0 (0.00 per 256) |
| Fit residual, integrator 1 and 2 | 21, 10 uV rms | 21, 32 uV rms | 23, 29 uV rms |
| Sampling capacitor, integrator 1 and 2 | 250.6, 250.6 fF | 284.2, 284.2 fF | 219.2, 219.2 fF |
| kT/C at the output a cycle, integrator 1 and 2 | 65.1, 256.3 uV rms | 58.8, 228.6 uV rms | 73.8, 293.3 uV rms |
<!-- end of model parameter table -->

The parameter run holds one decision or none within 4 mV of zero, so its decisions leave the comparator's threshold anywhere in a gap of several millivolts, and the one nearest zero is taken, 0.00 mV at every corner. The held-out runs below, with about fifteen decisions within 4 mV of zero, bear it out: at tt and ss_cold every decision fits it, and at ff_hot one decision of 1,024, at -1.09 mV, came out a one while another at -0.98 mV came out a zero. The comparator decides in the first nanoseconds of P1, while integrator 2 still settles from its last step, so decisions within about 1 mV of zero are not a clean function of the held output. Referred to the input through both integrators the threshold is negligible, but it decides where a model run first parts from a transistor run.

### Agreement with the transistors

model_agreement runs the modulator on transistors for 1,026 cycles from reset at each corner and DC input, with its own deck, and the model with that corner's parameters for the same cycles, both counting the last 1,024 decisions. The model's kT/C noise is off here, because ngspice's devices are silent in transient. One decision in 1,024 is 0.244 % of full scale, and the limit is 0.5 %.

| Corner | Input (of full scale) | Ones, model | Ones, transistors | Difference | Decisions alike from the first counted |
|---|---|---|---|---|---|
| tt | -0.4 | 349 | 348 | 0.244 % | 28 |
| tt | +0.3 | 636 | 636 | 0 | 55 |
| ss_cold | -0.4 | 349 | 349 | 0 | 108 |
| ss_cold | +0.3 | 635 | 636 | 0.244 % | 110 |
| ff_hot | -0.4 | 347 | 347 | 0 | 28 |
| ff_hot | +0.3 | 635 | 635 | 0 | 86 |

These figures come from CI 469792e (model_ones, transistor_ones and same_decisions of each run), the same as in CI 5d73bc0.

The first decision after the release is made on integrator 2 within microvolts of zero, and it depends on the input. The agreement bench therefore starts its parameter run at its own DC input for 16 cycles and takes the first decision from there. With the first decision taken from the tone's start, the ss_cold runs started on the other decision and differed by two counts at both inputs (0.488 %, in a signoff sim run before 21227fa, doc/failures.md).

### Held to the transistors on a tone

model_fidelity holds the model to a transistor run that its fit never saw. The modulator's schematic runs for 1,030 cycles with a 0 dBFS tone at 1,250 Hz, the model makes one update from each recorded state, and each update is compared with the next recorded state over the last 1,024 cycles. The in-band error is that residual referred to the input and weighted by the decimator's sinc3 in the 5 kHz band, and the row fidelity_inband holds it to the model's own kT/C noise read the same way. The broadband residuals are the plain rms of each integrator's residual at its output. The fitted windows are those of the bench's own parameter run at the corner, and a swing beyond them means the run took the model where its fit did not reach.

<!-- held-out table: written by tools/model_table.py from the run folders of a signoff run -->
Figures from run: CI 4be6da4, 2026-12-22.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| In-band error, referred to the input | 8.21 uV rms | 8.74 uV rms | 6.93 uV rms |
| Model's kT/C noise, read the same way | 28.86 uV rms | 25.85 uV rms | 32.99 uV rms |
| Error over kT/C noise | 0.284 | 0.338 | 0.210 |
| In-band error of integrator 1 and 2 | 8.17, 0.12 uV rms | 8.55, 0.87 uV rms | 6.95, 0.12 uV rms |
| Broadband residual, integrator 1 and 2 | 27.4, 10.6 uV rms | 19.1, 103.3 uV rms | 20.9, 10.8 uV rms |
| Misfits per 256 decisions | 0.00 | 0.00 | 0.25 |
| Largest swing of integrator 1 (fitted window) | 0.354 V (0.713 V) | 0.382 V (0.719 V) | 0.386 V (0.974 V) |
| Largest swing of integrator 2 (fitted window) | 0.624 V (0.784 V) | 1.159 V (0.824 V) | 0.722 V (0.963 V) |
| Outside a window | no | yes | no |
<!-- end of held-out table -->

### SNDR

The model's own figure is the SNDR of the decimator's 12-bit words in the 5 kHz band for a -3 dBFS tone at 1,000.37 Hz over 32,768 words (1,048,832 cycles), with kT/C noise. Over six phases of the tone that record moves by 0.26 dB at tt, 0.12 dB at ss_cold and 0.28 dB at ff_hot (`make sweep` on the working tree after e8f1fff), where one 4,096-cycle record moves by 1.9 to 4.3 dB. For the comparison with the transistors the model also runs the 4,096-cycle record of `make sndr` (the same tone, the same start, the bits sampled at the same edges) without noise.

<!-- sndr table: written by tools/sndr_table.py from the values of make sndr -->
Figures from run: make sndr on e8f1fff's modulator, phases 0 and 90 (build/sndr) and 180 and 270 (build/sndr_more), transistor records; the model side from make sndr_model on the working tree after e8f1fff. The transistor figures come from the modulator's schematic in ngspice, and the model's from the model in Icarus with its noise off and its parameters taken from that schematic at the corner.

| Corner | Tone phase | SNDR, transistors | HD3, transistors | SNDR, model | HD3, model |
|---|---|---|---|---|---|
| tt | 0 deg | 69.85 dB | -77.3 dBc | 69.00 dB | -77.9 dBc |
| tt | 90 deg | 67.22 dB | -73.3 dBc | 67.78 dB | -85.0 dBc |
| tt | 180 deg | 71.52 dB | -78.6 dBc | 69.65 dB | -77.3 dBc |
| tt | 270 deg | 68.34 dB | -76.6 dBc | 70.45 dB | -78.0 dBc |
| ss_cold | 0 deg | 68.59 dB | -86.2 dBc | 68.57 dB | -77.7 dBc |
| ss_cold | 90 deg | 70.05 dB | -86.7 dBc | 72.78 dB | -86.7 dBc |
| ss_cold | 180 deg | 68.12 dB | -81.9 dBc | 67.94 dB | -77.0 dBc |
| ss_cold | 270 deg | 69.99 dB | -81.7 dBc | 69.96 dB | -76.1 dBc |
| ff_hot | 0 deg | 71.38 dB | -81.1 dBc | 70.35 dB | -87.6 dBc |
| ff_hot | 90 deg | 69.01 dB | -75.0 dBc | 71.64 dB | -82.0 dBc |
| ff_hot | 180 deg | 68.13 dB | -75.4 dBc | 71.51 dB | -79.3 dBc |
| ff_hot | 270 deg | 70.34 dB | -74.8 dBc | 70.50 dB | -81.0 dBc |

| Corner | SNDR, model minus transistors (mean) | HD3, model minus transistors (mean) |
|---|---|---|
| tt | -0.01 dB | -3.1 dB |
| ss_cold | +0.62 dB | +4.7 dB |
| ff_hot | +1.29 dB | -5.9 dB |
<!-- end of sndr table -->

Each record runs at four phases of the tone, 0, 90, 180 and 270 degrees at time zero, and the deck's sine and the model's tone give the same input at every sampling edge, within 1 uV at the source. Averaged over the four phases, the model's SNDR lies 0.01 dB below the transistors at tt, 0.62 dB above them at ss_cold and 1.29 dB above them at ff_hot. The transistors alone move by 4.3 dB at tt, 1.9 dB at ss_cold and 3.3 dB at ff_hot over the four phases, and the model and the transistors part after 11 to 71 decisions, as a chaotic loop must, so each phase gives two independent draws. At ff_hot the four differences are -1.03, +2.63, +3.38 and +0.16 dB, and the standard error of their mean is 0.95 dB, so the 1.29 dB there lies within about 1.4 of it. We found no effect that the model lacks behind it: the held-out run at ff_hot holds the model's one-step residual to 0.21 of the kT/C noise in the band, the lowest of the three corners, and its comparator gets one decision in 1,024 wrong, near zero. A difference of this size cannot be told from the record's spread without longer transistor records, which were not run. The third harmonic differs by 3 to 6 dB on average, but in a 4,096-cycle bitstream it reads the quantization noise of its bins (about -79 dBc) more than any distortion.

The twelve transistor records took 10.1 to 11.8 minutes each, 22 min 41 s of wall time for the first six with three at once and about 25 minutes for the other six with four at once, about 130 CPU minutes in all. The model side took 40 to 80 s a record, most of it its parameter run. None of this runs in CI.

![Spectrum of the model and the transistors](model_spectrum_tt.png)

The plot overlays the two 4,096-cycle bitstreams at tt with a 4-term Blackman-Harris window, the model's from a signoff sim of its bench at tt with the model of 5d73bc0 and the transistors' from sndr_modulator of `make sndr` at a phase of 0 on e8f1fff's modulator, drawn by `tools/plots.py` as `make plots` calls it.

### Words for local field potentials

With its lfp input high, the decimator gives 16-bit words at 2.5 kS/s, 256 clock cycles a word. The model bench records 8,192 of these words for a -3 dBFS tone at 99.79 Hz with the model's kT/C noise on, and reads the SNDR and the third harmonic in the band up to 625 Hz. Integrator 1's OTA noise is not shaped by the loop and the model does not carry it, so the SNR adds a .noise estimate of it from 0.5 to 625 Hz, input-referred, to the noise of the words as power. The SNR leaves the harmonics out and can therefore stand above the SNDR. The words come from the model with its parameters taken from the modulator's schematic, and the OTA noise from the OTA's schematic.

<!-- LFP table: written by tools/model_table.py from the run folders of a signoff run -->
Figures from run: CI 4be6da4, 2026-12-22.

| Corner | SNDR | HD3 | Noise of the words | Integrator 1 OTA noise | SNR |
|---|---|---|---|---|---|
| tt | 83.26 dB | -87.3 dBc | 10.57 uV rms | 7.23 uV rms | 83.81 dB |
| ss_cold | 85.21 dB | -92.5 dBc | 9.80 uV rms | 7.75 uV rms | 84.03 dB |
| ff_hot | 83.59 dB | -91.7 dBc | 12.04 uV rms | 6.99 uV rms | 83.09 dB |
<!-- end of LFP table -->

Over three phases of the tone (0, 1.5 and 3.0 rad at time zero) the model's LFP record at tt gives an SNDR of 83.18 to 83.32 dB and an SNR of 83.76 to 83.82 dB, so one record of 8,192 words holds the figure to about 0.15 dB (the model with its tt parameters in Icarus, run by hand on the working tree after e8f1fff). The kT/C noise fills this band, so the words' noise is 10 to 12 uVrms at the modulator input against 7 to 8 uVrms from integrator 1's OTA (CI 469792e). The model's third harmonic in these words (-87 to -93 dBc) comes from its fitted input and compression terms. On transistors the third harmonic of the 4,096-cycle records of `make sndr` reads -73 to -87 dBc in the 5 kHz band. There an SNDR near 69 dB spreads about -79 dBc of quantization noise over each three bins that the harmonic takes, so those readings are mostly noise, and the third harmonic is printed beside the SNR and holds no row.

### Amplitude sweep

`make sweep` runs the model at each corner with tones from -60 to 0 dBFS and at DC inputs up to 1.2 of full scale, and records the SNDR, the integrator outputs' largest magnitude at the end of P1, and whether either output reached its limit or left its fitted window. The tables are in `doc/model_sweep.md`.

![SNDR against input amplitude](model_sweep.png)

The SNDR is 67.7 to 67.9 dB at -3 dBFS, peaks at 68.8 to 68.9 dB at -1 dBFS and is 68.1 to 68.6 dB at 0 dBFS, and the dynamic range (SNDR of 0 dB, extrapolated from -60 dBFS) is about 72 dB. The model is trusted only inside each integrator's window, the output range over which its equation was fitted in the corner's parameter run (0.71 to 0.97 V for integrator 1 and 0.78 to 0.96 V for integrator 2). Tones up to -2 dBFS and DC inputs up to 0.8 of full scale stay inside both windows at every corner. Integrator 2 leaves its window first, at -1 dBFS at tt and ss_cold and at 0 dBFS at ff_hot, where it reaches 1.01 to 1.07 V, so the figures there and at DC inputs of full scale and beyond are extrapolated beyond the fit. Up to full scale no output reaches its limit at any corner, and the DC reading stays within 0.04 % of full scale. Beyond it integrator 2 reaches its limit at +1.1 at tt, at -1.1 at ss_cold and ff_hot and at both signs of 1.2 at every corner, and the DC reading is off by 0.063 % of full scale at most. These figures come from the model in `make sweep` on the working tree after e8f1fff.

## Bias

A weak-inversion beta multiplier (K = 8, 138 um of res_high_po) makes 0.5 uA at tt. A start-up stack of four long PMOS devices pulls the core up until its NMOS diode conducts, and then leaves about 10 nA flowing. Long-channel NMOS mirrors sink 1 uA for the front-end OTA and integrator 1 and 0.5 uA each for the front-end CMFB, the trim DAC and integrator 2.

## Power-up and reset

The reset hold of the operating conditions is set by the trim DAC's replica element. As the bias starts during the supply ramp, the replica's gate is pulled up to 0.81 to 0.97 V, and it can then fall only on the replica's 1 nA sink. It reaches its level (0.17 to 0.53 V over the corners) 0.28 to 0.56 ms after the end of a 100 us ramp. While RSTN is low, VRES is held up and the servo's output is overridden, so the servo starts to follow the replica only at the release. A release 50 us after the ramp hands the servo a target 0.36 to 0.57 V above the replica's settled level, and the servo drives VRES to 0 V. The followers' sinks then turn off and the pseudo-resistors open, so the front end's inputs have no DC path until the replica comes down and VRES follows it. An offset that builds up in that time decays only through the 1.6 Hz corner. The clock may run through the hold.

`make powerup` runs the whole channel from its supply ramp with the clock running, RSTN low from the start and no input signal. It reads the replica's settling before the release, the spread of VRES from 100 us after the release to the end of the run, the front end's differential output averaged over 16 clock periods from 30 us after the release, and the mean of the 192 bits from 30 us after the release in percent of full scale, where one bit moves the mean by 1.3 %.

| Sequence | Points | Replica settled, from the end of the ramp | VRES spread | Front-end offset after the release | Bitstream mean |
|---|---|---|---|---|---|
| 100 us ramp, release 1 ms after its start | tt, ss_cold, ff_hot and the 12 crossings | 0.28 to 0.56 ms | 0.30 to 1.58 mV | -2.3 to +2.5 mV | 0 % |
| 1 ms ramp, release 1 ms after its end | tt, ss_cold, ff_hot | 0 to 0.34 ms | 0.52 to 0.79 mV | -1.1 to +0.5 mV | 0 % |
| 90 us off after a first power-up, 10 us ramp, release 1 ms after its start | tt, ss_cold, ff_hot | 0.13 to 0.15 ms | 0.47 to 0.73 mV | -0.11 to -0.05 mV | 0 % |
| 100 us ramp, release 50 us after its end | tt, ss_cold, ff_hot | not settled, 0.36 to 0.57 V high | 113 to 385 mV | -289 mV at ss_cold, within 3 mV elsewhere | -83.3 % at ss_cold, +1.3 % at tt, 0 % at ff_hot |
| 90 us off after a first power-up, 10 us ramp, release 60 us after its end | tt, ss_cold, ff_hot | not settled, 56 to 60 mV high | 0.25 to 1.07 mV | within 0.1 mV | 0 % |

The longest settling, 0.56 ms, is at sf, 1.62 V, 0 C, and the hold leaves at least 0.44 ms beyond it. In the early release at ss_cold VRES stayed below 50 mV for 190 us, and the run ended with the front end 345 mV off centre and VRES still rising. At tt and ff_hot it stayed below 50 mV for 116 and 46 us, and the offset stayed small, so the bitstream alone does not show an early release at every corner. After the supply had been off for 90 us the replica rose only to 0.40 to 0.59 V, and a release 60 us after the ramp left the channel within one bit of centre, but the replica was still more than two trim steps above its level. Its starting level depends on what the interruption leaves on its gate, and this one sequence does not bound that, so the hold applies after every interruption.

The figures come from `make powerup` on fcd2713 for the releases at 1 ms, and from the same bench on c7e3c48 for the early releases (`signoff sim` with `--at` for the hold), on the extracted front end with the other blocks on their schematics. In CI, frontend_powerup (clock held, release 0.9 ms after the end of a 100 us ramp) prints the replica's settling and the spread of VRES, which the rows powerup_replica and powerup_vres hold at tt, ss_cold and ff_hot.

## Decimator

The decimator filters BS with three integrators at 640 kHz and three combs at the word rate in 25-bit registers. With lfp low it decimates by 32 and rounds the result half up to a 12-bit offset-binary word, held at 4095 so that a run of 94 ones or more reads as positive full scale and never wraps to code 0. A word is round(4096 x density), so a density of one half reads 2048, and the specification's full scale (+-4 mV at the input) spans codes 410 to 3686. These words are bit for bit those of the 16-bit-register design before the LFP mode (9,373 words and a reset compared in Icarus on the working tree over 9dadb29). The README gives the coding and the timing.

With lfp high the same filter decimates by 256 and gives 16-bit words for local field potentials, round(65536 x density) rounded half up and held at 65535, so mid-scale is 32768, full scale spans codes 6554 to 58982, and a run of 766 ones or more reads as positive full scale. In this band the front end's own noise, not the converter, sets the channel's resolution: the converter's noise in 0.5 to 625 Hz is about 13 uVrms at the modulator input (the words' noise and integrator 1's OTA noise of snr_lfp), 0.13 uVrms at the electrodes, against the front end's 5.1 uVrms in the same band at tt (a .noise estimate of the extracted front end, frontend_noise's deck from signoff sim at tt run by hand with its sweep moved to 0.5 to 625 Hz).

lfp passes through two flops, so it may change at any time. The new level reaches the mode register at the third rising edge that samples it. That edge restarts the filter and sets dout to the new mode's mid-scale, and valid then stays low until the first whole word, whose 94 or 766 bits all follow the restart. rst_n clears the mode register, so with lfp held high through a reset the filter enters the LFP mode by a restart at the third edge after the release. Edges are counted from the first rising edge after the release, or from the first edge that samples a change of lfp.

| | lfp low | lfp high |
|---|---|---|
| Decimation, window | 32, 94 bits | 256, 766 bits |
| Word | dout[11:0], held at 4095 | dout[15:0], held at 65535 |
| Word rate | 20 kS/s | 2.5 kS/s |
| Group delay, sampling edge to the edge that sets valid | 49.5 periods (77.3 us) | 385.5 periods (602.3 us) |
| First valid word after lfp changes, first sampled at edge i | edge i + 130 (203 us) | edge i + 1026 (1.603 ms) |
| First valid word after a release of rst_n | edge 31, partial | edge 1026, whole |

The droop is left to the host. The decimator bench reads it from the RTL's words in Icarus, against the tone of the ideal second-order bitstream that drives it (CI 469792e, the same in CI 5d73bc0):

| Tone | Mode | Droop of the RTL | sinc3 alone |
|---|---|---|---|
| 1 kHz | 12-bit | 0.107 dB | 0.107 dB |
| 5 kHz | 12-bit | 2.735 dB | 2.734 dB |
| 625 Hz | 16-bit | 2.736 dB | 2.736 dB |

In CI 469792e the bench compared 2,109 12-bit words and 1,368 words of the LFP and mode-change cases with its reference, 256 of them from the model's bitstream at -3 dBFS, and found no difference, and no output bit was unknown at any cycle after a reset or a mode change. The planted truncation slip makes 929 of the 2,109 12-bit words differ there, and 699 of the 1,368 LFP words in a signoff sim run of the bench on the working tree over 9dadb29.

The stock OpenROAD flow on sky130hd routes the decimator with both modes in 1,244 cells (fill and taps left out) on a core of 29,875 um2, with no routing or antenna violation. With a 5 % derate, the worst setup slack is 7.65 ns at the slow corner, on the 10 ns bound that the SDC sets for the spread of rst_n and lfp, and the worst hold slack is 0.17 ns at the fast corner, on the synchroniser's second flop (CI 469792e). BS has 671.2 ns of setup slack at the slow corner. The Liberty corners are ss_100C_1v60 and ff_n40C_1v95. The kit has no sky130_fd_sc_hd Liberty at 1.98 V, so the fast corner is the fastest the kit has at 1.95 V. The decimator's supply current is not part of the analog supply current that the specification bounds, and it has not been estimated.

## Figures at each corner

Rows of the front-end benches and of the chain come from the netlist extracted from the drawn front end, with the other blocks on their schematics. The modulator, integrator and bias rows come from schematics, and the matching rows from the drawn GDS and its extraction. The sndr rows come from the model, with its parameters from runs of the modulator's schematic, and model_agreement compares the model with that schematic. The decimator rows come from its RTL in Icarus and from its routed database, and they run once, under the name tt. fe_hd3 spans the supply and temperature points of each corner.

<!-- results table: written by tools/results_table.py from the files of a signoff run -->
Figures from run: CI 4be6da4, 2026-12-22.

| row | tt | ss_cold | ff_hot | mismatch samples | unit |
|---|---|---|---|---|---|
| chain_typical | 40.02 |  |  | | dB |
| chain | 40.02 | 39.91 | 40.08 | | dB |
| gain | 40.06 | 39.94 | 39.94 | | dB |
| gain_mismatch | | | | 40 to 40.08 (8) | dB |
| highpass | 1.515 | 1.304 | 2.142 | | Hz |
| highpass_mismatch | | | | 1.106 to 1.764 (8) | Hz |
| noise | 6.357 | 6.521 | 6.25 | | uVrms |
| fe_loop_pm |  | 92.91 |  | | deg |
| fe_cmfb_pm |  | 59.79 |  | | deg |
| density | 0.0195 to 0.1074 | 0.1074 to 0.293 | 0.0195 to 0.1953 | | % |
| density_mismatch | | | | 0.0488 to 0.4395 (8) | % |
| sd_loop_pm | 69.46 | 69.55 | 68.59 | | deg |
| sd_cmfb_pm | 76.27 | 76.07 | 76.2 | | deg |
| startup_time | 2.895 | 5.93 | 0.8829 | | us |
| startup_current | 0.5027 | 0.4172 | 0.6406 | | uA |
| supply_current | 17.92 |  |  | | uA |
| model_agreement | 0 to 0.2441 | 0 to 0.2441 | 0 to 0 | | % |
| sndr | 68 | 67.95 | 67.8 | | dB |
| sndr_stretch | 68 | 67.95 | 67.8 | | dB |
| decimator_bench | 0 |  |  | |  |
| decimator_reset | 0 |  |  | |  |
| flow_setup | 7.648 |  |  | | ns |
| flow_hold | 0.1708 |  |  | | ns |
| flow_violations | 0 |  |  | |  |
| powerup_settle | 0 | 0 | 0 | | ms |
| powerup_replica | 420 | 555 | 280 | | us |
| powerup_vres | 0.595 | 0.6878 | 0.3715 | | mV |
| fe_hd3 | -66.53 to -41.17 | -74.22 to -51.3 | -57.59 to -33.73 | | dB |
| input_drift | 7.602 | 8.52 | -8.624 | | mV |
| gmin_shift | 0.438 | 0.2549 | 0.9337 | | % |
| late_edges | 0 to 0 | 0 to 0 | 0 to 0 | |  |
| chain_late_edges | 0 | 0 | 0 | |  |
| chain_offset | -4.883 | -4.394 | -4.883 | | % |
| decimator_lfp_bench | 0 |  |  | |  |
| decimator_lfp_reset | 0 |  |  | |  |
| snr_lfp | 83.81 | 84.03 | 83.09 | | dB |
| fidelity_inband | 0.2845 | 0.3382 | 0.2101 | |  |
| fidelity_misfits | 0 | 0 | 0.25 | |  |
| fit_residual | 0.3168 | 0.3632 | 0.3082 | |  |
| fit_misfits | 0 | 0 | 0 | |  |
| matching_centroid | 0 |  |  | | um |
| matching_ratio | 0.0009 | 0.0001 | 0.0019 | | % |
<!-- end of results table -->

Noise is a .noise estimate of the front end with its switches static. ngspice's devices are silent in transient, so the modulator's kT/C noise is not in the density or chain figures. The model adds it, from the simulated sampling capacitors, in the sndr rows.

## Channel SNR

The channel's SNR from the electrodes to the 12-bit words adds the front end's noise and the converter's noise as powers:

```
SNR     = 20 log10( A / sqrt(vn_fe^2 + vn_conv^2) )
vn_conv = (0.4 V / sqrt(2) x 10^(-3/20)) / 10^(SNDR/20) / 100
```

A is the tone at the electrodes, 2.83 mVrms at full scale (+-4 mV) and 2.00 mVrms at -3 dBFS. vn_fe is frontend_noise.vin_uvrms, the .noise estimate of the extracted front end from 10 Hz to 5 kHz, referred to the input. vn_conv is taken from the model's sndr_db for a -3 dBFS tone in the 5 kHz band, which carries the kT/C noise, the quantization and the 12-bit rounding, and is referred to the electrodes through the front end's gain of 100. The same vn_conv is used at full scale. The table is written by `tools/channel_snr.py` from the values of the named run.

<!-- channel SNR table: written by tools/channel_snr.py from the values of a signoff run -->
Figures from run: CI 4be6da4, 2026-12-22.

| Corner | Front-end noise | Converter SNDR, -3 dBFS | Converter at the electrodes | Total | SNR, full scale | SNR, -3 dBFS |
|---|---|---|---|---|---|---|
| tt | 6.357 uVrms | 68.00 dB | 0.797 uVrms | 6.407 uVrms | 52.90 dB | 49.90 dB |
| ss_cold | 6.521 uVrms | 67.95 dB | 0.802 uVrms | 6.570 uVrms | 52.68 dB | 49.68 dB |
| ff_hot | 6.250 uVrms | 67.80 dB | 0.816 uVrms | 6.303 uVrms | 53.04 dB | 50.04 dB |
<!-- end of channel SNR table -->

The front end's noise, not the converter, sets the channel's resolution, since the converter's 0.8 uVrms costs less than 0.1 dB of SNR.

## Bitstream spectrum

![Bitstream spectrum of the chain at tt](chain_spectrum_tt.png)

The plot is written by `tools/plots.py` from the 4,096-cycle record of the whole channel at tt (sndr_chain of `make sndr` on f249d79, extracted front end, -3 dBFS at 1,093.75 Hz), with a 4-term Blackman-Harris window. Its level is in dB of the modulator's reference, so the -3 dBFS tone stands at -4.9 dB.

## Known limits of this cut

- The front end compresses at full scale at 70 C. The third harmonic of a full-scale tone reaches -33.7 dB at ff, 70 C, 1.62 V in CI 6d6bf04 (as in f249d79), and the project's row fe_hd3 (-50 dB) is open in signoff/pending with its three recorded attempts, out of reach inside the specified topology. The two-stage OTA of the third attempt is not taken, because the specification names a telescopic OTA. The crossed corners show the same compression at ff, 1.62 V, 70 C, at fs, 1.62 V, 0 C and at ff with high passives, and the gain at ff, 70 C, 1.62 V with typical passives is 39.11 dB, close to its 39 dB limit (doc/crossed_corners.md). The same third harmonic (-56.7 dB at full scale at tt) is the largest share of the whole channel's loss at tt, where its SNDR is 65.7 dB, 4.6 dB below the ideal loop.
- The front-end benches hold CLK low, so that the front end drives integrator 1's sampling capacitors. The stopped modulator has no operating point of use: its integrators' outputs sit near the supply, and the comparator rests balanced with its tail on, drawing up to 0.24 mA from the benches' ideal supply. This does not reach the front end. Under a sustained full-scale tone at ff_hot, the input common mode drifts by -8.6 mV (limit 10 mV), against -0.4 mV before the sampling capacitors were on the outputs (doc/failures.md).
- The channel needs RSTN low for 1 ms after the supply reaches 1.62 V, because the trim replica's gate settles on a 1 nA sink after the bias pulls it up during the ramp (Power-up and reset). A switch that discharged that gate while RSTN is low could shorten the hold. It has not been tried, and the circuit is unchanged.
- The front-end OTA draws about 6.5 uA against its budget line of 4 uA. The total at tt is well within the specification's 40 uA.
- The integrator OTA's output branches carry 0.5 uA, below the 2 uA slew figure of the plan. The steps it has to take are about 90 fC, so settling is not slew-limited.
- The modulator's record at ss_cold lies 1.7 dB below the ideal loop (make sndr on f249d79). With the earlier step control it lay 3.7 dB below, with a third harmonic near -70 dBc, so that shortfall moved with the simulator's settings; integrator 2's slow settling, once the main suspect, is not confirmed.
- With an 80 ns step the implicit integration damps the latch's regeneration, so the modulator benches put seven breakpoints in the first 6 ns of every strobe. Without them a small input can hold the latch balanced through a whole strobe, which no real latch does. Five more in the 3 ns after each rising edge keep the step at 0.22 ns or less in the first 1.5 ns (density runs of CI f249d79) while the strobe falls and the comparator precharges. Steps of 0.4 ns there let the SR latch flip at the sampling edge twice in about 70,000 simulated cycles.
- The decimator is timed at ff_n40C_1v95, the fastest sky130_fd_sc_hd Liberty, since the kit has none at 1.98 V, and its worst hold slack there is 0.17 ns. Its droop (2.735 dB at 5 kHz, and at 625 Hz in the LFP words) is not corrected on chip.
- The model carries the kT/C noise of the sampling capacitors only. The OTAs' noise, the comparator's noise and hysteresis, and clock jitter are not in it. Integrator 1's OTA noise is added to the LFP words' SNR from a .noise estimate of the OTA alone (7.0 to 7.8 uVrms from 0.5 to 625 Hz at the modulator input), which leaves out its wideband noise folded back by the sampling.
- The model holds over each integrator's fitted window only. At ss_cold integrator 2 compresses hard beyond about 1 V and saturates near 1.48 V, and the held-out tone's start from reset takes it to 1.16 V, outside its window of 0.82 V. Its residual there enters the band through a first difference and stays small against the kT/C noise, but a signal that holds integrator 2 beyond its window for long is outside what the model was fitted on. `doc/model_sweep.md` marks each such point.
- The model's comparator threshold rests on one or no decision within 4 mV of zero in the parameter run, and is taken at zero at every corner. Decisions within about 1 mV of zero are not a clean function of integrator 2's held output on transistors (one in 1,024 at ff_hot in the held-out run).
