Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the
specification and the plan. The first review worked by hand calculation and
short difference-equation models of the loop, and the plan was fixed from its
findings. The second review read the fixed plan and found three more cases. A
third review read the remaining plan and the first landing, with a model of the
loop, short front-end runs and 4,096-cycle transistor records, and its findings
follow the first two. A fourth review read and ran the landing f249d79. A
fifth review read and ran the landings of the decimator, the model and the
datasheet, and a sixth read the plan beyond the specification; their findings
come last. The table keeps each failing case, how serious it was,
what was done, and the row or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Integrator 1's summing node settles near 1.10 V because the sampled
       common mode (0.70 V) differs from the reset and DAC level (0.90 V), and
       the NMOS switches have no overdrive there at ss_cold
     - serious
     - One common mode, VCM = 0.72 V, made from the bench reference by a
       res_high_po divider in ``modulator`` and used by the front-end CMFB, the
       top-plate resets and the SC CMFB
     - ``modulator_density`` prints ``sum_cm_v`` at every corner
   * - A +-4 mV input gives +-0.4 V at the front-end output, equal to a 0.4 V
       reference, so the loop overloads at full scale
     - serious
     - 0.5 V differential reference, so full scale is 0.8 of it; integrator 1
       gain 0.25 for input and DAC, integrator 2 gain 1 and 0.5
     - ``density`` rows at dc_input -0.5 and +0.5; ``modulator_density`` prints
       ``int1_swing_v`` and ``int2_swing_v``. The model's amplitude sweep
       (``make sweep``, ``doc/model_sweep.md``) runs tones to 0 dBFS and DC
       inputs to 1.2 of full scale at each corner, with output limits taken
       from the transistors, and records where an output clips
   * - The front end cannot swing +-0.2 V a side at ff_hot (input VSG too small
       with the well at the source) and at ss_cold (load overdrive too large)
     - serious
     - Input pair well at VDD, load overdrive near 0.25 V, weak-inversion NMOS
       cascode, VCM fixed at 0.72 V
     - ``gain`` row at every corner at 4 mV; ``frontend_gain`` prints
       ``headroom_mv``
   * - A trim step of (code + 1) x 25 mV referred to VCM cannot reach 1.6 Hz at
       ss_cold with pfet_01v8, and lvt elements sit near 470 Hz at code 0
     - serious
     - The code-0 gate level comes from a replica element at a fixed current,
       which follows VTH and temperature; the DAC steps from there
     - ``highpass`` and ``highpass_mismatch`` rows; ``frontend_highpass``
       prints ``trim_code``
   * - The integrator stability bench probed only the integration phase, while
       P1 and reset have a larger feedback factor and less phase margin
     - serious
     - ``modulator_stability`` probes each integrator in P1, P2 and reset, DM
       and CM, and prints the worst
     - ``sd_loop_pm`` and ``sd_cmfb_pm`` rows
   * - Integrator 1 had no offset budget, and a 20 um2 input pair gives about
       2.5 mV one sigma against a 4 mV window
     - serious
     - Offset budget of 0.8 mV one sigma, met with large input devices and long
       current sources
     - ``density_mismatch`` row, 4 samples at +-0.5 of full scale
   * - The CPU budget was four times short (about 20 minutes for a 1,024-cycle
       modulator run at a fixed 5 ns step)
     - serious
     - The 1,024-cycle run was timed first on 64 cycles of the real modulator,
       with an adaptive step, clock breakpoints and a lean clock_phases
     - CPU times of each bench, recorded in the README
   * - The SNDR estimate was 10 dB optimistic
     - minor
     - The model is expected to give 65 to 67 dB; the 66 dB stretch is uncertain
     - ``sndr`` and ``sndr_stretch`` rows, from the model's 12-bit words
   * - NMOS load flicker exceeded its noise budget line
     - minor
     - Budget line raised to 3 uVrms, total 5.4 uVrms against 7
     - ``noise`` row
   * - With a gate bias fixed to one voltage, the pseudo-resistor conducts more
       on one half-cycle, a sustained full-scale tone rectifies, and the OTA
       inputs drift up by about 0.1 V at ss_cold
     - serious
     - Each element's gate follows its own mid node through an NMOS follower
       (body at its source) biased from the trim servo; two elements in
       series sit on the taps of a four-part Cf, so no mid node lags the
       signal. Steady-state drift on the extracted front end is within 9 mV at every corner
     - ``frontend_drift`` bench, a row of the project's own
   * - Nothing checks layout matching after extraction, so an AABB/AABB input
       pair passes DRC, LVS and every row
     - serious
     - ``frontend_matching`` reads the centroids of the input pair, Cin and Cf
       from the drawn GDS and the side-to-side Cin/Cf ratio from the extracted
       netlist; the planted AABB/AABB input pair is aimed at it
     - ``matching_centroid`` and ``matching_ratio`` rows in
       ``signoff/frontend.toml``, and the ``input_pair_aabb`` fault
   * - After power-up the OTA gates need minutes to reach VCM through
       pseudo-resistors at 50 fA
     - serious
     - While RSTN is low the pseudo-resistor gates are driven strongly on
     - ``frontend_powerup`` bench, a row of the project's own
   * - The model cannot meet the agreement row with the planned parameters:
       0.5 % of full scale is about 2 counts in 1,024, and at ss_cold the
       transistor counts lie 1 to 2 counts from an ideal loop
     - serious
     - The model takes integrator 1's input gain, its charge for each DAC
       polarity and its offset from runs of the modulator as wired, copies the
       reset release and counts the same 1,024 decisions
     - ``model_agreement`` row at every corner and at dc_input -0.4 and 0.3.
       The first decision is taken from a parameter run that starts at the
       bench's own input, since the first strobe sees integrator 2 within
       microvolts of zero
   * - The planted model fault would not reach the model, which took its
       parameters from a bench's own integrator instance
     - serious
     - The model reads its parameters from runs of the modulator level as
       wired, and the planted slip is integrator 1's Ci at half size
     - The ``integrator_ci_half`` ``[[fault]]`` on the ``sndr`` row; the model
       reads integrator 1's gain of 0.50 from the patched level, clips, and
       loses its SNDR
   * - The 12-bit word wraps to code 0 at positive full scale (94 or more ones
       give 32768, which rounds to 4096)
     - serious
     - The rounded word saturates at 4095, and the bench's reference does the
       same
     - ``decimator_bench`` row: the ``decimator`` bench compares every word
       with a direct 94-tap convolution, on all ones, all zeros, alternating
       bits, a quarter to three quarters step, an overload of 200 ones and
       of 200 zeros with recovery, a reset inside a stimulus, seeded
       second-order bitstreams and the model's bitstream
   * - Each Cf tap carries a MIM bottom plate, an element well and a route,
       about 11 to 14 fF against 2 fF estimated, which raises the gain by about
       0.5 dB
     - serious
     - The schematic carried 12 to 14 fF tap estimates before drawing; the
       drawn front end is simulated from its extraction, and Cin is 24 units,
       an even count for the common centroid, chosen against the drawn taps
     - ``gain``, ``chain`` and ``matching_ratio`` on the extracted front end
   * - CI did not fit its aim: 148 to 242 CPU minutes at 5.3 CPU minutes for a
       1,024-cycle run, before the agreement runs, extraction and flow
     - serious
     - Fewer strobe breakpoints, chgtol=1e-13 and an 80 ns step limit, the
       extraction's fingers merged, a binary trim search, and a chain record
       of one tone period (512 cycles); ``signoff/frontend.toml`` runs beside
       ``signoff/channel.toml``, and ``.ci/run`` prints its own wall and CPU
       time
     - The cost table in the README: 147.0 CPU minutes and 27.4 minutes of
       wall time in CI 6d6bf04 (156 to 160 in two earlier runs of the same
       simulations) with the model's six agreement runs, the flow and the
       extraction, alone on eight cores, with 3.6 minutes for a 1,024-cycle
       run against 4
   * - The front end compresses at full scale at ff and 70 C (third harmonic
       -33 to -43 dB) while the gain row, which reads the fundamental, passes
     - serious
     - ``frontend_gain`` prints ``hd3_db`` and the margin to where the output
       compresses; bias and sizing could not reach -50 dB without failing the
       noise row, and a two-stage OTA waits for its own review
     - ``fe_hd3`` row of the project's own at 0 and 70 C and 1.62 and 1.98 V at
       every corner; unmet and listed in ``signoff/pending`` with its figure
   * - The modulator does not reach its SNDR on transistors (31.6 dB against
       67.6 dB for an ideal loop), because the comparator evaluated through P2
       on a moving input and BS changed at the sampling edge
     - serious
     - The comparator decides on integrator 2's held output within P1 and is
       back in precharge before P2; the SR latch holds the decision through the
       DAC phase, so the DAC switches break before make and BS is still at the
       rising edge
     - ``make sndr`` (4,096-cycle records at tt and ss_cold, in the datasheet),
       and the ``late_edges`` rows on ``chain`` and ``modulator_density``
   * - Start-up was tried on one supply ramp only
     - minor
     - ``startup`` also runs a 1 us edge and a 10 ms ramp and prints the worst
     - ``startup_time`` and ``startup_current`` rows
   * - The trim search was copied into six decks
     - minor
     - One file, ``benches/trim_search.inc``, is included inside each deck's
       control block
     - Every front-end bench and ``chain``
   * - The merged extraction draws the wrong mismatch: a device merged with m
       shares one draw at one finger's area, since the kit's mult stays 1, so
       the input pair's offset was drawn for 12 um2 instead of 96 um2; the
       schematics' own m copies had the same error
     - serious
     - ``tools/reduce_extraction.py`` writes mult equal to m on every merged
       transistor and capacitor unit, and every m=N in ``spice/`` carries
       mult=N
     - ``tests/test_mult_spread.py`` (a merged device against one wide device
       and against copies without mult); ``gain_mismatch`` and
       ``highpass_mismatch`` on the corrected netlist
   * - The front end still compresses at full scale when hot (-33.7 dB at ff,
       70 C, 1.62 V), and the whole channel at ff_hot gives 51.3 dB of SNDR
     - serious
     - The two-stage OTA is not taken, because the specification names a
       telescopic OTA. With the whole specification built, the levers inside
       the topology were weighed: cascode sizing and a higher input current
       density are the first two recorded attempts (the second met -53 dB at
       15 uVrms of noise against 7), and a lower common mode for the whole
       channel leaves the top of the swing where it is, while the
       standard-threshold pair that it would allow puts the negative peak
       below the loads' floor at ss_cold. The row is out of reach inside the
       topology
     - ``fe_hd3`` at its twelve points and at the crossings; unmet and listed
       in ``signoff/pending`` with its three attempts
   * - One 4,096-cycle record gives the SNDR to about 3 dB, since an ideal loop
       gives 67.5 to 73.4 dB as the tone's phase moves
     - serious
     - The model takes its own SNDR from a longer record, and is compared with
       the transistors on the same 4,096-cycle record
     - The ``model`` bench: 32,768 words, whose SNDR moves by 0.3 dB or less
       over six tone phases (``make sweep``), and ``sndr_4096_db`` beside the
       transistor records of ``make sndr`` in the datasheet
   * - The chain starts 5 % of full scale off centre after the reset release,
       and settles through the high-pass corner
     - minor
     - None yet; the charge that the reset release leaves on the input nodes
       is to be found after the whole specification is built
     - ``chain_offset``, a row of the project's own
   * - The agreement row cannot fail on what the sndr row depends on: at a DC
       input the loop forces the ones-count to the input over the DAC step, so
       integrator 1's lower limit at -0.29 V, half of integrator 2's gain or a
       50 mV threshold all leave the counts within one while the SNDR falls
       by up to 22 dB
     - serious
     - A bench that holds the model to the transistors on a tone that its fit
       never saw: the model's one-step update from each recorded state against
       the next recorded state, and the threshold's decisions on the recorded
       integrator 2
     - ``fidelity_inband`` and ``fidelity_misfits`` on ``model_fidelity`` at
       every corner, and the planted slip ``integrator2_starved`` (integrator
       2's bias mirror at half width), which moves modulator_density at tt and
       +0.5 not at all (0.049 %) and is caught through ``fidelity_inband``:
       the starved OTA slews, integrator 2's fit holds only over 0.18 to
       0.29 V, and the one-step residual on the held-out tone reads 5.3 times
       the kT/C noise in the band at tt and 5.6 times at ss_cold (0.16 at
       ff_hot, where its misfits, 2.25 per 256, show it instead)
   * - The fit left out the cycles that show compression and extended a
       straight line to the rails; the parameter run took integrator 2 only to
       0.42 V where a 0 dBFS tone takes it to 1.05 to 1.19 V
     - serious
     - The parameter run adds DC at 1.05 and a push at 1.5 of full scale
       each way, the fit carries each integrator's output compression (C3,
       C5), its input's cubic term and the input gain's change when a decision
       repeats, and it holds over a window that it prints; integrator 2's fit
       ends before the push, where it slews, and the overload gives the limits
       only
     - ``window1_v`` and ``window2_v`` of the model benches, ``outside_window``
       of ``model_fidelity``, and the windows beside each swing in
       ``doc/model_sweep.md``
   * - A fit 75 times poorer than the kT/C step was accepted in silence
     - serious
     - Each integrator's fit must hold to the kT/C noise at its input; where
       no output range holds to it, the ratio of the residual to that noise
       fails a row
     - ``fit_residual`` on ``model`` at every corner; ``tests/test_model.py``
       (a noisy run reads a ratio above one)
   * - The comparator threshold could not be wrong: the middle of the widest
       gap was taken whatever the misfits, and they were only printed
     - serious
     - Misfits are bounded in the parameter run and in the held-out run. The
       middle of a gap proved wrong on the held-out tone (3.08 mV at tt, seven
       misfits in 1,024), so of the thresholds with the fewest misfits the one
       nearest zero is taken
     - ``fit_misfits`` on ``model`` and ``fidelity_misfits`` on
       ``model_fidelity``, at every corner
   * - The model read about 3 dB above the transistors at ff_hot on a tone
       that the project does not use, and one record a corner cannot tell a
       missing effect from the record's spread
     - serious
     - ``make sndr`` records the modulator at tt, ss_cold and ff_hot at two
       tone phases each, with the model on each same record
     - The side-by-side table in the datasheet, with the mean difference at
       each corner
   * - fe_hd3's out_of_reach entries were sentences, which signoff reads as
       missing record files, so the row read "error" without its figure
     - serious
     - One record file an attempt under ``doc/records/``, named in
       out_of_reach
     - ``signoff run`` prints ``fe_hd3`` as unmet with its best figure
   * - No figure gave the channel's own signal-to-noise ratio
     - minor
     - The datasheet gives it at full scale and at -3 dBFS at each corner,
       from the extracted front end's noise and the model's SNDR
     - ``tools/channel_snr.py`` from the values of the named run
   * - A fidelity bound on the residual's broadband rms is the wrong kind of
       bound: a residual at the kT/C step can be a -58 dBc harmonic
     - serious
     - The residual is referred to the input, weighted by the decimator's
       sinc3 and held below the model's own kT/C noise in the 5 kHz band;
       the broadband rms is printed beside it; the held-out run is 1,024
       cycles
     - ``fidelity_inband``
   * - An 80 dB SNDR row for the LFP words is either unmeetable or blind,
       since the transistors' third harmonic lands in that band and integrator
       1's OTA noise is of the same order as kT/C there
     - serious
     - The row is on noise: the LFP words' own noise with a .noise estimate of
       integrator 1's OTA from 0.5 to 625 Hz; the third harmonic is printed
       beside it
     - ``snr_lfp`` on ``model`` at every corner, ``hd3_lfp_db`` printed
   * - Power-down with RSTN low would draw current through the
       pseudo-resistors' gate followers; the wake and recovery rows would spend
       their budget on the reset release's offset; clocked runs of wake and
       recovery would break the CPU budget
     - serious
     - Taken up with power-down, wake-up and artifact recovery, which are not
       built yet
     - None yet
