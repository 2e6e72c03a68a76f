Design review
=============

The plan of needle-interp was reviewed before design work by reading and hand calculation. Each
finding below names the case that fails, its severity, the fix or the reason for none, and the bench
or run that covers it. R1 to R11 are the findings on the first plan, C1 and C2 come from a second
reading of the plan and the specification, D1 onwards were found while designing, F1 to F5 come
from a review of the first whole converter, and X1 onwards from the block benches at the crossed
corners (slow transistors at -40 C and 1.98 V, fast ones at 85 C and 1.62 V, and the passives at the
end opposite to the transistors). G1 onwards come from a review of the whole design on the schematic
with the drawn core (commit bcfe71c), and H1 onwards from a review of commit f1e4733, with every row met,
before the thinnest blocks were drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A double-tail comparator resets both outputs low, so a NAND latch behind it reads
       Q = Qb = 1 during reset, the thermometer reads all ones and the bank selects the wrong
       segment.
     - Blocks every converter row
     - NOR latch on the outputs that reset low, holding through reset.
     - Comparator bench (hold through 20 ns of reset at every corner, row comparator_hold).
       Converter bench counts the select lines that are high while a bank is on.
   * - R2
     - Plain 1.8 V switches passing 0.5 to 1.25 V are off at ss, 1.62 V, -40 C, so reference
       lines and resets cannot settle.
     - Blocks the rows at ss
     - Native NMOS (nfet_03v3_nvt, L = 0.5 um) switches, with low-Vt PMOS where a
       transmission gate is used. Budget under 5 kohm from 0.5 to 1.25 V at ss_cold.
     - Switch bench at every corner (rows switch_ron and reference_settling).
   * - R3
     - A 3 fF trim unit against a 100 fF sampling capacitor moves the step by 13 % over the
       capacitor corners, so the step and range rows cannot both hold.
     - Blocks trim_step and trim_range
     - Code k shifts the channel by (k - 15.5) steps. The sampling capacitor is 67 units of the
       1 um trim unit cell, and each plate swings by one ladder tap, so the step is 16/67 of an
       LSB at every corner.
     - Trim bench over all 32 codes at every corner.
   * - R4
     - While the input switches stay on, each later reset release stores the input's movement,
       so coarse and fine sample 0.5 to 0.9 ns apart.
     - Degrades every converter row
     - The input switches of the coarse flash and of the sampling channel open with the stage-1
       reset from one clock edge, and the later resets open after them.
     - Sampling bench at tt and ss_cold (row sampling_skew, 0.1 ns).
   * - R5
     - The gain to the comparators is about 15, not 27, so a small comparator input pair leaves
       about 0.7 LSB of DNL.
     - Degrades the DNL margin
     - Every gain factor is measured, and the comparator input pair is sized for its offset at
       the real gain.
     - Core bench prints the gain to the comparators. Comparator bench with mismatch samples
       prints the offset.
   * - R6
     - Trimming on comparator 16 moves its own offset onto the whole channel.
     - Blocks the half-rate spur in intent
     - Comparator offset kept small against the gain. The model draws every comparator's offset and
       calibrates through comparator 16 (see C2 and G2).
     - Calibration bench reports the mismatch before and after on every seed. Model bench, 20 seeds
       at every corner (row half_rate_spur).
   * - R7
     - The converter run was estimated at 28 to 68 CPU minutes and the CI run over 60 minutes.
     - Blocks the CI budget
     - The cost was measured on 8 periods before the full run, and each bench logs its CPU time.
     - Run logs of every bench (ngspice rusage), and the table of CPU minutes for each bench
       that CI prints after each sign-off run.
   * - R8
     - The SNDR of a 64-sample record depends on the sampling phase by up to 3.4 dB.
     - Degrades the sndr_typical margin
     - The converter bench prints the SNDR of an ideal quantizer at the fitted sampling phase.
     - Converter bench at every corner.
   * - R9
     - A search without redundancy turns one wrong decision into a residual of up to 1.4 steps.
     - Degrades the calibration yield
     - Each bit is decided by the majority of three conversions of comparator 16.
     - Calibration bench, and its RTL under Icarus.
   * - R10
     - A calibration that starts before the bias has settled trims the wrong offset.
     - Degrades offset_mismatch_cal
     - rst_n is released at least 3 us after the supply is in range, a requirement of the macro.
       Benches start from a settled supply.
     - Bias bench (start-up within the ramp at every corner). Supply-ramp calibration outside CI
       (make supply-ramp, schematic + extracted core, decks of commit 53736d0): with a 1 us ramp and
       the logic released at the ramp's end, seeds 1 to 3 at ss_cold and 1 and 2 at ss_hot end at the
       same trim codes as a release 3 us later, with offsets after within 1/32 LSB and vbn within
       0.39 mV of its final value at the release (doc/supply_ramp.md).
   * - R11
     - A 2 kohm ladder needs parallel resistors in every segment.
     - Minor
     - 4 to 8 kohm in all, one or two resistors a segment.
     - Ladder bench at every corner (row ladder_taps).
   * - C1
     - The calibration short cannot override a live 50 ohm source, so the trim search follows
       the input signal.
     - Blocks offset_mismatch_cal with a live source
     - Already handled: series switches between the pins and the internal input lines open while
       cal_short is high, and the internal lines are shorted to vcm (41 ohm at tt). The off switches
       leak 0.5 nA at tt and 82 nA at ff, 1.98 V, 85 C.
     - Calibration bench with a 0 dBFS 8.125 MHz sine at the pins through 50 ohm for the whole
       search: the part of the internal line difference that follows the sine is below 1 uV, and
       three seeds found the same trim codes as with a quiet source (runs outside CI).
   * - C2
     - Comparator 16's offset is moved onto the whole channel, but neither the calibration row nor
       a model that assumes one step of residual counts it.
     - Degrades the half-rate spur
     - The model runs the same search through comparator 16 of each channel, with an offset drawn
       for every comparator and seed from the sigma that its own comparator array measures, and the
       noise estimate, and takes the spur from the channel offsets that result (G2). The offset
       budget of the fine channels counts comparator 16's offset and the search residual.
     - Model bench, 20 seeds at every corner (row half_rate_spur). Row comparator_offset.
   * - D1
     - The comparator needs 0.7 ns (tt) to 0.95 ns (ss) to decide, but the plan turned the next bank
       on 0.6 ns after the coarse strobe and opened the strobed channel's bank 0.3 ns after its
       strobe, so the bank could take a stale thermometer.
     - Blocks every converter row at ss
     - The clock generator turns a bank off 0.8 ns after the strobe, starts tracking at 1.7 ns
       and turns the other bank on at 2.3 ns (tt), all from one delay chain, so the order scales
       with the corner. The channel toggle is clocked inside the window in which both banks are
       off, so the bank enables cannot glitch.
     - Comparator bench reads the decision 1 ns after the strobe (row comparator_decision).
       Converter bench at every corner (rows sndr_corners and bank_select).
   * - D2
     - The comparator's input-referred offset is 4.2 mV sigma and the measured gain to the
       comparators is 10.5, so its offset at the converter input is about 0.085 LSB sigma, above
       the 0.05 LSB the plan budgets for comparator 16 to stand for its channel.
     - Degrades the half-rate spur after calibration
     - See F2.
     - See F2.
   * - D3
     - The bootstrap switch's gate overshoots the supply on its edges by up to 0.11 V at
       ff_cold (8.6 mV outside the edges).
     - Minor, a stress margin
     - Open. The edge peaks come from the coupling of en and enb at turn-on.
     - Switch bench prints the gate-source and gate-drain voltages with and without the edges.
   * - D4
     - With only its ends driven, the ladder's middle taps recover from the reference lines'
       charge through about 1.3 kohm with 0.76 pF on them, 6 to 7 ns at ss_cold.
     - Degrades reference settling
     - Tap 18 is tied to vcm through one more segment resistor. The differential thresholds
       stay symmetric.
     - Switch bench (row reference_settling) and ladder bench (row ladder_taps).
   * - F1
     - At ss_cold and ss_hot the converter gains 3 to 4.6 % and makes odd harmonics, 2.8 and 5.9 dB
       under an ideal quantizer. Stage 2 stores stage 1 0.6 ns after the sampling edge, before
       stage 1 has recovered from the track-start step of x(n) - x(n-2).
     - Degrades sndr_corners (1.8 dB of margin at ss_hot)
     - The stage-2, stage-3 and comparator input resets are held until the next clock rise plus
       0.6 to 1.1 ns. The sampling device of the bootstrapped switch is 4 um instead of 8 um,
       because its charge at the sampling edge showed once stage 1 settled. With the 31 um preamp
       loads the history reached 0.508 LSB at ss_hot, because the preamp's own 1 um reset left the
       track step on the 270 fF of the stage-1 top plates; each fine unit now resets them with a 3 um
       native switch of its own, and the rst1 drivers are 1.7 times wider for its load.
     - History bench at tt, ss_cold and ss_hot (row conversion_history, 0.5 LSB). Sampling bench
       (row sampling_skew). Converter at every corner.
   * - F2
     - Comparator 16's offset, about 0.09 LSB sigma at the channel input, adds to a search residual
       of up to one step (0.239 LSB) in the channel difference, against 0.287 LSB for -55 dBc.
     - Blocks the half-rate spur
     - The offset budget of the fine channels sets 0.058 LSB sigma, and it needs a search that
       leaves half a step. The preamp loads are 31 um instead of 26 um, which raises the gain to the
       comparators from 10.6 to 16.3 on the schematic and to 12 to 13 on the drawn core; a stage-1
       reset in each unit and benches that release the resets in the clock generator's order bring
       the offset through the drawn core to 0.039 to 0.066 LSB sigma over the corners (five seeds
       each, runs outside CI before the rst1 drivers were widened). A 16 or 20 um comparator pair slows the 1 mV decision past 1 ns at
       the slow crossings (X1), and larger feed-through capacitors that restore the speed add their
       own mismatch. The offset then missed the budget at ss_cold, ss_hot and ff_hot. A half-step
       trim bit is not an option, because the specification fixes a 5-bit trim (G2). Those figures
       were simulated at the default reltol of 1e-3; at 3e-4 the offset reads 0.049 LSB at ss_hot
       (0.046 at 1e-4), inside the budget, and the offset bench now runs at 3e-4 (G3).
     - Row comparator_offset (sigma over 5 seeds at ss_hot, drawn core).
   * - F3
     - A calibration seed took 41 CPU minutes (126 periods), and no seed finished inside the
       bench's 10 minutes.
     - Blocks the CI budget
     - Device bypass, a 1 ns print step, single-threshold bridges, a probe that reads each channel
       5 ns after its strobe, and 2 waiting periods in the bench's copy of the logic: 83 periods
       and about 69,000 Newton iterations a seed.
     - CPU time of every cal seed in the CI log (bench limit 15 minutes).
   * - F4
     - The figure before calibration read 1.0156 LSB on both channels of both seeds and did not
       agree with the one after it through the trim codes found.
     - Hides the raw mismatch
     - The bridges give the logic one edge for each clock edge, the probe starts after the channels
       have settled (a second probe 17 periods later reads the same levels), and the post script
       fails a seed whose before and after figures disagree through the trim step by more than
       0.125 LSB.
     - Calibration bench, every seed, with the trim codes and both figures in its log. Seed 3 failed
       the check by one step before the stage-1 reset of each unit, because its bottom plates'
       share of the sampling-switch charge shifted during the search; with the 3 um reset seed 5
       failed by 0.187 LSB until the rst1 drivers were widened, after which all five seeds pass
       (run outside CI). Seed 16 of a later 20-seed run failed the same way, and the trim history
       bench traced it to solver error at the default tolerance, not to charge kept from an earlier
       code (G3). Seeds 3 and 5 of the earlier circuits were not rerun.
   * - F5
     - The comparator bench printed only the single-ended kickback (270 to 330 mV, mostly common
       mode), which says little about the error that reaches the interpolation network.
     - Minor
     - The bench prints the differential part next to it: 1.8 to 6.3 mV at the pins after a 1 mV
       decision on the schematic.
     - Comparator bench at every corner.
   * - X1
     - At ss with low capacitors a 1 mV decision took 1.027 ns, past the 1 ns at which the bench
       reads it, so two decisions were wrong.
     - Blocks comparator_decision at a crossing
     - The clock feed-through capacitors on the comparator inputs are 4.8 fF instead of 2.6 fF.
     - Comparator bench at the crossed corners (make crossed).
   * - X2
     - At ss with low capacitors the comparator offset through the schematic midscale path reached
       0.079 LSB sigma (6 seeds), above the budget, because the gain to the comparators falls with
       the MIM capacitance.
     - Degrades the half-rate spur at a crossing
     - Open, with F2. That figure was simulated at the default reltol of 1e-3, which read the offset
       high at ss_hot (0.066 against 0.049 at 3e-4, see G3), and was not rerun at 3e-4.
     - Row comparator_offset at the locked slow corners only.
   * - X3
     - The preamp gain reaches 4.49 at ff, 1.98 V, -40 C with high resistors, against 4.5.
     - Minor
     - None: the gain follows the ratio of the load to the bias resistor, and the row holds.
     - Preamp bench at the crossed corners.

   * - X4
     - The coarse flash and a fine channel sample 0.117 ns apart at ss, 1.62 V, -40 C with low
       resistors and capacitors, and 0.149 ns apart at ff, 1.98 V, 85 C with high ones, against
       0.1 ns. About 1 LSB of a full-scale 8 MHz sine then separates the coarse and fine samples.
     - Degrades every converter row at a crossing
     - Open, on the open-items list.
     - Sampling bench at the crossed corners (make crossed).
   * - G1
     - The CI run of commit 57b326c took 275 CPU minutes and 42 minutes of wall time on 8 cores, over
       the 200 CPU minutes that keep a run on two cores inside the 120-minute stop, and the model
       bench adds to it.
     - Blocks the CI budget
     - Measured on short runs at tt: a converter period has about 127 accepted time points, 57 in
       the 4 ns after the rise and 46 after the fall, with 18 % of the points rejected and 5.9 Newton
       iterations an accepted point, and the smallest steps (5 ps) sit at the clock source's
       breakpoints. A calibration seed rejects 25 % of its points. Three attempts on what the
       simulator carries did not cut the cost without moving a figure: chgtol 1e-13 saved 26 % of the
       converter's CPU but moved comparator inputs by up to 0.19 LSB; a clock without breakpoints moved
       codes by up to 11; fewer runs side by side saved 8.6 % an iteration, within the scatter. The
       model's coarse and sampling decks skip the failing gmin steps of their operating point (same
       figures, half the CPU of those decks at ff_cold). The CI run of commit cb7cded, with the model
       bench, took 198.8 CPU minutes and 31 minutes of wall time; its converter corners took 98 minutes
       of analysis against 153 for the same deck in the run of 57b326c, a scatter of the machine's speed
       and load larger than the margin. The CI run of commit 504ccce, with every spec figure the same,
       took 221.9 CPU minutes and 34 minutes. The CI run of commit 38348b5, with the calibration
       bench at reltol 3e-4 (G3) and the logic's bench and flow, took 216.0 CPU minutes and 33
       minutes. Open, on the open-items list.
     - The CPU time of the whole run (`times` in the CI log), and the table of analysis time of every
       bench that CI prints after each sign-off run (scripts/cpu_report.tcl, command benches included).
   * - G2
     - With the 5-bit trim the search leaves the channels up to one step (0.239 LSB) apart, and
       comparator 16's offset comes on top, so no comparator offset holds -55 dBc on every part. The
       half-step bit of the earlier budget is not allowed by the specification.
     - Degrades the half-rate spur yield
     - The offset budget of the fine channels is rewritten on the 5-bit trim with the share of parts
       above -55 dBc for each comparator offset (2.1 % at the 0.058 LSB budget, 3.1 % at 0.066). The
       model calibrates each of 20 seeds through comparator 16 with offsets drawn from the sigma of its
       own comparator array and takes the spur from the channel offsets that result.
     - Model bench at every corner (row half_rate_spur, worst seed, and the number of seeds above
       -55 dBc). Row comparator_offset, still open.
   * - G3
     - A trim code that did not seem to move its channel: seeds 3 and 5 once read an offset after the
       search that the trim step does not predict (up to 0.23 LSB), and in the make corners run of
       commit 7f1f47f seed 16 read channel A 0.136 LSB off (limit of the bench's check 0.125).
     - Degrades offset_mismatch_cal, and the bench's check
     - Found with the trim history bench (make trim-history, schematic + extracted core, seed 16 at
       tt): channel A brought to code 15 straight from 16 and along the search's path 16, 8, 12, 14,
       15 reads the same transition, and no node of the fine unit, the trim slice or the plate
       switches differs by more than 0.006 mV at the sampling edges. The disagreement is solver
       error: at ngspice's default reltol of 1e-3 the floating stage-2 inputs carry up to 0.3 mV at a
       decision, a few probe steps. The calibration and comparator offset benches now run at reltol
       3e-4 (doc/trim_history.md). At 3e-4 all 20 seeds of make corners
       (commit 0cabb15, doc/corners_cal.md) pass the check, the largest distance 0.042 LSB, with a
       mismatch after the search of at most 0.156 LSB. Closed.
     - make corners (calibration on 20 seeds, doc/corners.md); calibration bench in CI (5 seeds).
   * - G4
     - The README read the fs/2 bin of the 64-sample converter record as the half-rate spur. The
       difference of the two channels' mean fit residuals lay within the 0.07 LSB that quantization
       leaves on a mean of 32 samples, so that bin shows no channel offset.
     - Misleads the datasheet
     - The README labels the bin as not the spur. The model takes each channel's midscale offset
       without mismatch from the core bench's deck, which the model bench runs itself (the zero
       crossing of comparator 16 through the extracted core, the trim shift of the code and the
       comparator's mean offset), at each corner.
       That deck leaves out the sampling switches' charge, so the model reads about +0.21 LSB at code
       16 where the calibration bench without mismatch reads +0.08 LSB; the part is common to both
       channels and does not reach the spur.
     - Model bench at every corner.
   * - G5
     - Each preamp's loads set its output common mode through the diode-connected pair from the
       resistor midpoint, a feedback loop whose stability was not shown.
     - Minor, a loop not shown
     - The preamp bench steps a common-mode current into both outputs and prints the settling to 1 %,
       the overshoot, the number of overshoots and the decay ratio. The first overshoot (about 60 %) is
       the outputs ramping until the midpoint gates follow; the decay ratio of 0.12 to 0.15 is a
       damping of about 0.55.
     - Preamp bench at every corner (rows preamp_cm_settling, 5 ns, and preamp_cm_damping, 0.3).
   * - H1
     - The half-rate spur's margin is thin: over 480 model seeds outside CI's 20, one seed reached
       -54.98 dBc at ss_cold and -54.99 dBc at ss_hot, and a shift of comparator 16 against its channel
       moves that tail further.
     - Degrades half_rate_spur
     - make yield runs the model on 1,000 fixed seeds at every corner with the parameters that the
       model bench measures there, and writes the share above -55 dBc with its exact 95 % interval, the
       worst spur with its seed and trim codes, the worst DNL and the worst image tone to
       doc/spur_yield.md. At commit d5dadb5 (the macro with the drawn core extracted and the other
       blocks on their schematics) 1, 2, 2, 1 and 0 seeds of 1,000 lie above -55 dBc at tt, ss_cold,
       ss_hot, ff_cold and ff_hot (0.1 to 0.2 %, 95 % upper bound 0.72 %), worst -54.42 dBc at ss_hot
       (seed 502, trim codes 14 and 15). CI's 20 seeds pass with 0.24 dB at ss_cold (-55.24 dBc, seed
       16). With the drawn trim array or the drawn comparator extracted, seed 16 of the 20 passes -55 dBc,
       so the macro keeps their schematics (open-items list). The seed that noise decides (H7) is left to
       the power-down work, which changes the votes. Open as a yield.
     - make yield (doc/spur_yield.md); model bench at every corner in CI.
   * - H2
     - The model sampled both channels at one instant with one gain, so the interleaving image at fs/2 -
       fin was missing from it and from the SFDR near Nyquist.
     - Degrades the model's SFDR figures
     - The model bench runs a deck of eight channel fronts with mismatch on at its fixed seed
       (benches/model/channels.sp): each front is the clock generator's output stage for samp, sampb and
       rst1 with the channel's clock-line wire estimates and five fine units (sampling switches and the
       trim slice, each as the configuration gives it, today their schematics), and reads its held value
       at a zero input, on a 27 mV/ns ramp and at plus and minus 0.3 V. The spread over the fronts gives
       the channel skew and gain sigma, and the model draws each channel's skew and gain from them for
       every seed and moves its sample by skew times the input's slope. A test with skews and gains drawn
       large finds the image at the level that its arithmetic gives, within 1 dB. Clean-clone CI run of
       commit d5dadb5: skew sigma 1.6, 9.1, 5.1, 1.2 and 3.1 ps and gain sigma 0.05, 0.14, 0.11, 0.04
       and 0.18 % at tt, ss_cold, ss_hot, ff_cold and ff_hot; worst image tone of the 8 MHz sine over 20
       seeds -61.0, -52.2, -54.5, -63.6 and -50.3 dBc; SFDR near Nyquist 55.3, 52.1, 54.5, 55.4 and
       50.2 dBc. With the sampling switch extracted the deck gave a worst image tone of -50.7, -44.5 and
       -54.9 dBc at tt, ss_cold and ss_hot (make yield outside CI at commit 885b319), and with the switch
       and the trim array extracted skew sigmas up to 29.9 ps at ss_cold (make yield at commit 0b9eada).
       The deck releases the stage-1 reset on the switch's own edge, where the clock generator releases
       it 0.2 ns before, and the spread at the slow corners was not traced further. Open for the slow
       corners and ff_hot (open-items list, sfdr_nyquist_stretch).
     - Model bench at every corner (image_tone_dbc and its seed), make yield.
   * - H5
     - The core bench and the model's comparator-array deck ran at the default reltol of 1e-3, while G3
       showed up to 0.3 mV of solver error on floating stage-2 inputs there. These decks give the
       extracted row's zero-crossing error and the comparator sigma of the model.
     - May degrade margins
     - Both decks were run once at ss_cold at both tolerances (commit 86df9c9, extracted core, the
       comparator schematic). Core bench: zero-crossing error 0.0893 LSB at the default and 0.0864 at
       3e-4, gain 13.813 and 13.942, comparator 16's crossing 0.0615 and 0.0429 LSB, the largest move
       of one crossing 0.019 LSB against a printed resolution of 0.0001, and 65.5 against 74.6 s of
       analysis. The core bench now runs at 3e-4. Comparator array: sigma at the pins 3.0735 mV at
       the default and 3.0760 at 3e-4, mean 1.133 and 1.120 mV, the largest move of one comparator
       0.166 mV at its source, inside one step of its bisection (60 mV over 8 steps, 0.23 mV), and
       37.9 against 62.3 s. The array stays at the default. Closed.
     - Core bench in both configurations and the model bench at every corner.
   * - H6
     - `make typical` in a fresh clone stopped at once with "there is no file
       build/layout/interp_core.gds": the target needed the netlists and the logic but not the drawn
       core. CI draws the layout before its runs and never runs the README's commands.
     - Blocks the main job for a new user
     - `typical` and `crossed` depend on `layout`, and `layout` draws every script in `layout/`.
       tests/test_make_targets.py copies the tracked files to a clean folder and checks that `make
       -n` of every target in the README's use section runs the steps that its run needs (xschem,
       Icarus, Magic). The same test on the old `typical` line finds the layout missing. `make typical`
       in a fresh clone of commit d5dadb5 with an empty HOME ended with exit status 0 and 48.59 dB at
       6.07 mW (25.2 CPU minutes, beside other runs). Closed.
     - make test.
   * - H7
     - The datasheet said that the macro simulates every drawn block extracted; it extracts the
       interpolation core alone.
     - Misleads a reader
     - Tags come from the cells each bench's netlists hold extracted; any but the core stops
       the datasheet. Closed.
     - make test.
