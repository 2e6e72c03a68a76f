Design failures
===============

Each entry is a failure met while designing needle-interp, with its cause and the fix.

Fine-channel preamps without supply
-----------------------------------

Every preamp of the fine channels sat at about 20 mV in the first converter run, while the same
fine unit simulated alone gave 1.08 V at its outputs.

Cause: with ``ngbehavior=hsa`` (the kit's setting), ngspice 45 replaces a subcircuit port that
stands past about the 99th position by ``{name}`` when a ``.param`` of that name exists. The
sign-off header defines ``vdd``, and the fine channel had 121 ports with ``vdd`` at position 119,
so its supply became a separate node ``{vdd}`` that was tied to nothing. A 101-port test
subcircuit shows it with the port at position 99 and not at 98.

Fix: the supplies come first in the port list of every subcircuit with many ports (the fine
channel and the top level).

Calibration and converter decks ran the transient twice
-------------------------------------------------------

The first converter deck ran its ``.tran`` once from the ``run`` command of its control block and
once more after the block ended, as ngspice does in batch mode, which doubled its cost.

Fix: the control block ends with ``quit``.

Calibration bench stalled in the co-simulation
----------------------------------------------

The first calibration bench did not finish six periods in ten minutes, although the same circuit
without the logic ran two periods in 14 s.

Cause: three things in ngspice 45. Any XSPICE device lowers the truncation tolerance trtol from 7
to 1. A dac_bridge output that drives a transistor gate needed about 19 Newton iterations for each
time point. The operating point of the latches together with the co-simulation did not converge.

Fix: the bench keeps trtol at 7 (``set xtrtol=7``), turns the logic's outputs into voltages with
``d_to_real`` and ``real_to_v`` (4.7 iterations a time point), ramps the supply from zero in 5 ns,
and starts the transient from that state with ``uic``.

Trim bench stuck in its operating point
----------------------------------------

The trim bench did not start within ten minutes at ss_cold.

Cause: its code bits were taken by ``floor()`` of a node that sat exactly on an integer, so the bits
flipped between Newton iterations. The unit's reference lines and preamp inputs also floated at
the operating point, before its first tracking phase.

Fix: the code node sits half a unit above its integer, and the bench starts in the tracking phase.

Calibration bench counted clock edges twice
-------------------------------------------

The bench's offset probe read the same decision for its first two bits on some seeds, so a channel
whose transition lay within 0.2 LSB of midscale was reported 1.0156 LSB away from it. The first
calibration runs gave 1.0156 LSB before calibration on both channels of two seeds, and a later run
gave -1.0156 LSB after calibration on one channel, against a trim code that predicted -0.17 LSB.

Cause: the clock reached the co-simulated logic through an ``adc_bridge`` with in_low at 0.4 vdd and
in_high at 0.6 vdd. Between the two the bridge gives an unknown state, and Verilog takes both 0 to x
and x to 1 as rising edges. Whenever a time point fell inside that band during a clock edge, the
probe and the calibration logic advanced twice, and the probe read a result that was still stale.

Fix: every bridge of the bench has one threshold at half the supply, so the logic sees exactly one
edge for each clock edge.

Converter and calibration runs over the CI budget
-------------------------------------------------

At 23 CPU minutes for a converter corner and 14 for a calibration seed (one run of each at tt), a CI
run would have needed about 240 CPU minutes by extrapolation, against 200.

Cause: three quarters of each run's time is spent evaluating transistors, most of which sit still
for most of a period, and the print step of 0.5 ns capped the time step in the quiet phases.

Fix: the converter and calibration decks set ``.options bypass=1``, which skips a transistor whose
terminal voltages have not moved since the last iteration, and print every 1 ns, which leaves the
step to the truncation error control. The bench's copy of the calibration logic waits 4 periods
instead of 16 after its reset, because the probe has already run the macro for 30 periods. At tt
the converter run went from 1407 to 946 CPU seconds, one of its 64 codes moved by one LSB and the
SNDR from 49.569 to 49.525 dB. A calibration seed went from 839 to 364 CPU seconds (seed 1 at tt,
with the bridges of the entry above).

Comparator too slow at ss with low capacitors
---------------------------------------------

At the crossed corners ss with the passives at their low end (1.62 V, both temperature ends), the
comparator bench read two wrong decisions: a 1 mV input took 1.027 ns to decide, past the 1 ns at
which the bench reads it (0.949 ns at the locked ss_cold corner).

Cause: the clock feed-through capacitors on the comparator inputs (2.6 fF) return the common mode
that the input pair loses to kickback when the tail turns on. With low MIM capacitance they return
less of it, so the pair evaluated at a lower gate voltage and integrated more slowly.

Fix: both capacitors are 1.4 um square (4.8 fF). The 1 mV decision now takes 0.944 ns at ss with
low capacitors and 0.919 to 0.922 ns at the locked slow corners (comparator bench, schematic).

Calibration seed over its share of the CI time
----------------------------------------------

A calibration seed took 6 to 9 CPU minutes against the plan's 5, in 114 periods of which 56 were
spent by the offset probe.

Cause: the probe read each decision one sampling instant late and so needed four periods for every
bit of its level, and the bench's copy of the logic waited 4 periods after its reset.

Fix: the probe reads each channel 5 ns after that channel's strobe and sets its next level before the
same period's sampling instant, so it resolves one bit of each channel every two periods (16 periods
for a probe). The second probe overlaps the release of the short, and the bench's logic waits 2
periods. A seed now runs 83 periods and 69,000 Newton iterations instead of 97,500 (seeds 1 to 3 at tt,
schematic). Its CPU time still follows the load of the machine, from 7.3 to 11.7 minutes with every
core busy.

Offset probe read before its last level settled
-----------------------------------------------

With 2 ns ramps on the probe's level, a reading taken 7.5 ns after the last level change came out
0.3 % of a bit low, enough to report 0.0003 LSB of mismatch where there was none.

Fix: the probe's result is read at least 19 ns after its last level change.

Slow-corner gain and odd harmonics
----------------------------------

At ss_cold and ss_hot the converter's fitted amplitude was 3 to 4.6 % above the source, with third
and fifth harmonics that tt did not show, and the SNDR lay 2.8 and 5.9 dB under an ideal quantizer's.

Cause: a fine channel starts to track with its bottom plates still on the taps of its previous
conversion, so every track start steps the sampling capacitors by about x(n) - x(n-2), up to 1 V
differential. About 0.4 V of it reaches the stage-1 inputs through the slow top-plate reset, and
stage 1 saturates and recovers with its own load time constant, 2 to 3 ns at ss_hot. Stage 2 stored
stage 1's output only 0.6 ns after the sampling edge, so the recovery still pending was converted as
signal. At 8.125 MHz, x(n) - x(n-2) is 1.9 times the signal and 17 degrees from it, so the error
looked like gain with odd harmonics. The history bench (channel A converting +4 LSB after -100 and
after +100 LSB) showed 0.65 LSB of difference at tt and 6.94 LSB at ss_hot.

Fix: the clock generator holds the sampling channel's stage-2, stage-3 and comparator input resets
until the next clock rise plus 0.6, 0.9 and 1.1 ns, so stage 1 has about 20 ns to settle instead of
7.5 ns. The sampling instant is still the input switch's edge. The row conversion_history (at most
0.5 LSB) keeps the case.

Sampling charge hidden by the slow stage 1
------------------------------------------

With the resets held longer, the tt SNDR fell from 49.53 to 46.61 dB against 48.89 dB for an ideal
quantizer.

Cause: the 20 bootstrapped sampling switches of a side turn off together and inject signal-dependent
charge, with a fast transient of about 100 mV on the input line, so the held bottom plates sat at
0.94 of the input at tt. Before, stage 1 was too slow to register that kick, and its error happened
to cancel the one above at tt.

Fix: the sampling device of the bootstrapped switch is 4 um wide instead of 8 um. Its on-resistance
is 280 to 440 ohm at the slow corners, and the sampling skew fell from 0.071 to 0.040 ns at ss_cold.

Conversion history at ss_hot after the longer preamp loads
----------------------------------------------------------

With the 31 um preamp loads, the history bench read 0.508 LSB at ss_hot against the 0.5 of the row
conversion_history (0.166 at ss_cold, 0.026 at tt). Releasing the stage-2 reset one delay tap later
gave 0.503 LSB, so the error was not stored at that edge.

Cause: the stage-1 top plates (270 fF with the trim slice) were reset only by the preamp's own
1 um native switch, which every stage shares and which suits the 50 fF inputs of stages 2 and 3.
The track-start step left 77 mV on the plates 5 ns into the track and still 5 mV at the sampling
edge (time constant 1.9 ns at ss_hot). Stage 1, which swings with that residue, was still settling
after the sampling edge, and the floating top and bottom plates moved with it by 1.3 mV or -0.5 mV,
by the sign of the previous sample, before stage 2 stored them (the likely path is the input pair's
gate-drain capacitance; it was not isolated). Found from the plate, bottom-plate and stage-1 output voltages of the history bench at
ss_hot, read at fourteen instants around the two conversions.

Fix: each fine unit resets its own top plates with a 3 um native switch on rst1, beside the
preamp's. The history bench gave 0.014, 0.036 and 0.084 LSB at tt, ss_cold and ss_hot (CI run of
commit 57b326c). The drawn core is unchanged; the switch sits with the sampling capacitor. The rst1
load that it adds is the next entry.

Stage-1 reset of 3 um: sampling instant and trim operating point
----------------------------------------------------------------

In the CI run of commit 57b326c, with a 3 um stage-1 reset in each fine unit, the coarse against fine
sampling instant at ss_cold moved from 0.060 to 0.106 ns (row sampling_skew, 0.1 ns), and the trim
bench at ss_cold did not finish in its 10 minutes: its operating point failed gmin and source
stepping, and the pseudo-transient that ngspice runs in their place did not converge.

Cause: ten 3 um native gates on each fine rst1 line more than doubled the gate load of its 1 um
driver, so the fine stage-1 resets opened later than the coarse ones after the shared sampling edge.
The trim bench's stall came with the larger native switches at -40 C; it was not examined further.

Fix: the final driver of each fine rst1 line is 1.7 times wider, which gave 0.075 ns at ss_cold and
0.016 ns at tt, and the trim bench puts a 1 Tohm shunt on every node for its operating point, with
which it finished at ss_cold (both runs outside CI). A 1 um switch instead also mended both (0.081 ns,
6.1 CPU minutes), but in the CI run of commit d2c1f4b the core bench at ss_cold with it did not finish
in its 10 minutes, so the 3 um switch with the wider drivers was kept.

Calibration seed 3: channel B unmoved by its trim step
------------------------------------------------------

On seed 3 the bench's probe read channel B at -0.016 LSB before the search (code 16) and again after it
(code 15), where a trim step of 0.22 LSB was expected, so the bench's check failed.

Cause, as far as it was found: a run with both channels held at code 15 from the start read channel B
at -0.203 LSB, and one held at code 16 at +0.016 LSB, so the trim step itself was sound. In the run with
the search, channel B's bottom plates took a differential step of -0.69 mV at the sampling edge from
the moment the search moved both codes from 8 to 12 until the end of the run, against +0.23 to +0.39 mV
before; the 31 mV common-mode charge of the sampling switches split differently between the two
sides. Stage 2 stores the stage-1 inputs after that edge, so the step acted as an input offset of
0.23 LSB that cancelled the trim step. Toggling channel B's bit 2 alone in a run with fixed codes did
not reproduce it. The stage-1 top plates were then held only by the preamp's own 1 um reset switch,
which opens on the same edge. The trigger was not isolated further.

With a 3 um stage-1 reset in each fine unit, seeds 1 to 4 agreed, but seed 5 failed on channel A:
-0.109 LSB before and +0.078 LSB after at the same code 16, which the search left after trying codes
24, 20, 18 and 17 (CI run of commit 57b326c). With the 1 um stage-1 reset that was kept, all five seeds
agree through the trim step within 0.062 LSB (CI run of commit d2c1f4b), but that switch was not kept
(next entries). With the 3 um reset and the wider rst1 drivers that were kept, all five seeds pass the
check (a run outside CI). The shift that the search can leave behind was not explained then; the
bench keeps the check on every seed. A later failure of the same kind was traced to the solver's
tolerance (Solver error read as a trim step, below).

Core and offset benches released the resets in the earlier order
-----------------------------------------------------------------

After the clock generator came to hold the stage-2, stage-3 and comparator input resets until the next
clock rise, the core bench and the comparator offset bench still released them 0.6, 0.8 and 1.1 ns
after the stage-1 reset. Stage 2 then stored stage 1 while it still settled from its own reset, which
the converter never does, so both benches judged a state of the core that the converter does not have.

Fix: both benches release the resets as the clock generator does: stage 1 at the sampling edge, the
others half a period later at the next rise plus 0.6, 0.9 and 1.1 ns, the bank 0.9 ns after the last.
The core bench's period grew from 25 to 37.5 ns, with the same 16.5 ns from the bank to the reading.
With the 3 um stage-1 reset, the extracted core's zero-crossing error at ss_hot fell from
0.204 to 0.076 LSB (0.089 at ss_cold), and its gain to the comparators at ss_hot rose from 12.4 to 15.3
(13.8 at ss_cold), in runs of the core bench outside CI.

Comparator offset: a larger input pair against the decision at the crossings
----------------------------------------------------------------------------

With the 3 um stage-1 reset and the benches' reset order mended, the midscale offset
through the drawn core read 0.062 LSB sigma at ss_cold and 0.066 at ss_hot (5 seeds), against the
budget of 0.058. A comparator input pair of
20 um instead of 10 um read 0.046 at ss_cold but 0.066 at tt, and its 1 mV decision took 1.04 ns at ss
with low resistors and capacitors, past the 1 ns that the comparator bench reads it at, which is the case
X1 of the design review come back. Larger clock feed-through capacitors brought the decision under
1 ns (6.9 fF: 0.99 ns; 9.7 fF: 0.97 ns), but raised the offset to 0.078 and 0.113 LSB sigma at ss_cold,
because the clock edge couples their mismatch into the comparator inputs. A 16 um pair with the
4.8 fF capacitors read 0.065 and 0.052 LSB at ss_cold and tt and decided in 1.003 ns. A 15 um pair of
0.75 um length read 0.067 LSB, and a 12 um comparator tail did not speed the decision.

Fix: none of these kept; the comparator stays at 10 um with 4.8 fF. The feed-through capacitors that
hold the decision speed are also an offset source. The figures of every corner are in the offset budget
of the fine channels, and the row stays on the open-items list.

Drawn core: stale cell shorted an output
----------------------------------------

The first drawing had the last preamp of each row shorted from outp to vss.

Cause: Magic's ``load`` read the cell of an earlier run from disk and the script painted over it, so
old dummy wiring stayed in place.

Fix: the script deletes its old .mag and .gds before it draws.

Drawn core: offset from unequal reset coupling
----------------------------------------------

In the first redraw every zero crossing moved by about +0.2 LSB, 0.34 LSB at ss_hot.

Cause: the p input crossed the reset rail on metal3 and the n input on metal4, which coupled 0.29 fF
of the reset edge into one side against 0.17 fF into the other.

Fix: both inputs cross the rails on metal3 (0.25 against 0.21 fF).

Drawn core: half the gain of the schematic
------------------------------------------

The first extracted core gave a gain to the comparators of 5.2 and 6.1 at ss_cold and ss_hot against
10.5 and 11.0 on the schematic, and zero-crossing errors of 0.186 and 0.215 LSB.

Cause: every preamp input carried about 10 fF of track to the capacitor rows (2 fF estimated), which
over three stages of 50 fF coupling into 12 fF gates halved the gain, and the preamp output tracks ran
0.2 um from their shield lines.

Fix: each input's four capacitor units sit directly under the preamp that they feed, with the input
gates at the capacitor side of the cell, and the output tracks are 3 um apart and 1.5 um from their
shields. An input now carries 5 to 7 fF in all, about 2.4 fF of it the fringe from each capacitor's
top plate to its own bottom plate, and the first output 32 fF instead of 41 fF. With the 31 um preamp
loads the extracted gain is 12.05 and 12.95 and the error 0.163 and 0.199 LSB.

Switch bench stalled at ff_cold
-------------------------------

With the 4 um sampling device, the switch bench at ff_cold did not finish within its time-out. Its
operating points failed gmin and source stepping, and one of the pseudo-transients that ngspice then
runs in their place never converged.

Cause: the boosted gates of the bootstrap switches have no DC path while the switches are idle, so
the operating point is ill-defined.

Fix: the bench sets ``rshunt=1e12``, a 1 Tohm shunt on every node, which gives those gates a DC path
and draws about 1 pA at these voltages, against the 1 uA test currents of the on-resistance
measurement. The bench at ff_cold now finishes in 1.6 CPU minutes.

Model decks over their budget at ff_cold
----------------------------------------

The transistor part of the model bench took 446 CPU s at ff_cold against 360 s, while the other
corners took 230 to 270 s. The coarse and sampling decks alone took 111 and 91 s there, against 27
and 28 s at ff_hot.

Cause: their operating points. ngspice's dynamic gmin stepping failed at ff_cold and its true gmin
stepping then took thousands of Newton iterations before the transient began (7,373 of the coarse
deck's 13,233).

Fix: the coarse and sampling decks set ``gminsteps=0``, so ngspice goes to source stepping at once.
The coarse errors came out the same to 1e-4 LSB and the sampling instant within 0.1 ps, at half and
two fifths of the CPU of those decks. The core deck keeps gmin stepping, because with
``gminsteps=0`` its source stepping failed at tt and the pseudo-transient operating point that
followed had not finished after 7 minutes. At the other corners the direct Newton iteration
converges and the option does nothing. The deck times of two runs at ff_cold add up to about 358 s
for the transistor part, just inside its 360 s.

Bench cost table read wall time as CPU time
-------------------------------------------

The table that CI prints after each sign-off run was headed "CPU min", but ngspice's rusage line
"Total analysis time" comes from the wall clock. A probe deck alone gave 196.5 s of analysis for
196.5 CPU s; with a busy loop on its core for its first 30 s it gave 208.0 s for 188.4 CPU s. In the
model bench, whose command reads each deck's CPU time from the operating system, the core deck at tt
reported 79.7 s of analysis for 71.9 CPU s with another deck beside it.

Cause: ngspice has no CPU figure of its own in rusage, and the report took the analysis time for one.

Fix: the table is headed as analysis time and says how it relates to CPU time; the CPU time of a whole
CI run is the `times` line of .ci/run, which the CPU budget is judged on. Per-run CPU time of the decks
that the sign-off command runs is not logged.

make corners ran without the drawn core
---------------------------------------

The first whole run of `make corners` stopped every converter corner at once with "layout of
interp_core: there is no file build/layout/interp_core.gds", and the summary gave no figures.

Cause: the target depended on the netlists and the logic but not on the layout, and a clean tree has no
drawn core until `make layout` draws it. The sign-off runs of CI had hidden this, because `.ci/run`
draws the core before them.

Fix: `make corners` depends on `layout`. Its second run at the same sources gave the summary in
`doc/corners.md`.

Solver error read as a trim step
--------------------------------

In the whole `make corners` run of commit 7f1f47f, seed 16 failed the calibration bench's check:
channel A read +0.141 LSB before the search at code 16 and -0.234 LSB after it at code 15, where the
trim step predicts -0.098 LSB. The same deck run again gave the same figures to the last digit.

Cause: ngspice's default reltol of 1e-3. The trim history bench brought channel A to code 15 along the
search's path and straight from 16, and both read the same transition, with no node of the fine unit,
the trim slice or the plate switches more than 0.006 mV apart at the sampling edges. But the bench's
decks, which differ from the sign-off deck only in what drives the trim lines, read the channel at
code 16 three probe steps lower. The stage-2 inputs float on their coupling capacitors after their
reset, and at the first strobe, with the same input in every run, their difference read +0.14 mV at
reltol 1e-3 and +0.43 to +0.48 mV at 1e-4. That error moves with the time steps, so each probe reading
carries a few probe steps of it. This also explains the earlier failures of seeds 3 and 5 in
character, but those circuits were not rerun.

Fix: the calibration bench and the comparator offset bench run at reltol 3e-4. Seed 16 then agrees
within 0.011 and 0.042 LSB on its two channels, at 583 s a seed instead of 338 s. The comparator
offset at ss_hot reads 0.049 LSB sigma at 3e-4 and 0.046 at 1e-4, against 0.066 at the default, so
the row that had been missed is met. All 20 seeds of `make corners` at commit 0cabb15 then
pass the check, the largest distance 0.042 LSB (doc/corners_cal.md).

Drawn trim slice: the step over its limit
-----------------------------------------

The first drawing of the trim slice held only the 31 trim units of each side. On its extracted netlist
the largest step read 0.2505, 0.2475, 0.2476, 0.2543 and 0.2544 LSB at tt, ss_cold, ss_hot, ff_cold and
ff_hot, against 0.25, while the schematic gave 0.2388 to 0.2399.

Cause: the step is a trim unit against Cs. Magic places the MIM top plate below metal3, so the smallest
legal metal4 contact on a unit (0.32 um, 0.22 um inside the bottom plate) extracts about 0.09 fF onto the
top plate by itself, 0.103 fF a unit in that drawing, while the 67 units of Cs were schematic devices in
the fine unit with no such stray. Earlier drafts of the same cell had 0.24 fF a unit (a metal4 strap
over the row and bit tracks 1.4 um away) and 0.115 fF more on bit 4 from a dummy sheet beside its end
units.

Fix: Cs moved into the trim slice, so that Cs and all five bits are units of one unit cell with the
same stray (0.1624 to 0.1678 fF a unit extracted). The extracted step is 0.2388 to 0.2392 LSB and the
range 3.689 to 3.694 LSB at the five corners. On the way, one metal3 sheet over the tracks tied to Cs's
bottom plate took 5.3 fF from the top plates onto Cs alone (3 % of Cs); it became one patch a slot, tied
to that slot's own net.

Drawn trim slice: sampling skew from Cs's bottom plates
-------------------------------------------------------

With that drawing (Cs and the bits of each side in one row of 98 units, 250 um long) simulated in the
macro, the coarse against fine sampling instant read 0.166 ns at tt and 0.137 ns at ss_cold, against
the 0.1 ns of the row sampling_skew and 0.016 and 0.075 ns before. With only the trim array drawn it read
0.195 ns at tt, with only the drawn sampling switch 0.016 ns.

Cause: each fine unit's sampling switch drove 157 fF of extracted wiring on Cs's bottom plate beside
the 177 fF of Cs. Of that, 88 fF coupled to the trim bits' plate lines, from metal3 patches over the bit
tracks that were tied to the net of the unit above them, and 43 fF went to the substrate along the
250 um row. The top plates carried 37 fF to the substrate, which cut the core's gain to the
comparators from 14.3 to 13.0 at tt.

Fix: each side is a compact array of 14 columns by 8 rows of the one unit cell, the Cs columns joined by
metal3 bridges along their plates and taken to a bus below the array, substrate shields between the Cs
and bit columns, and nothing over the bit tracks. The bottom plate now carries 30 fF (1.4 fF of it to
the bit lines), the top plate 24 fF, the skew reads 0.012 and 0.005 ns, the core's gain is back at 14.3,
and the slice is 2,994 um2 instead of 5,720. Along the way, half of bit 4's units took 0.0055 fF a unit
more than the other half from a track beside the next column's strap, which moved the step at code 16 to
0.2424 LSB; that track now turns away from the strap.

Drawn bootstrapped switch: gate past the supply and input coupling
------------------------------------------------------------------

On the first extracted switch the boosted gate rose 0.108 V past the supply from a terminal at turn-on
at tt, against the allowance of 0.1 V, and 0.51 fF coupled the input a onto the held node b.

Cause: the enb track beside the gate track pulled the gate 50 mV below vss as enb fell, and en beside
the drive track lifted the boost capacitor's bottom plate through the start device. The a and b strips
of the sampling device face each other across its gate.

Fix: the tracks were reordered so that en and enb sit behind vdd, and a vss line on local interconnect
and metal1 runs over the sampling gate between a and b. The gate now reaches 0.074 to 0.093 V past the
supply while off and the coupling is 0.08 fF, for a hold feed-through of 0.148 to 0.170 LSB at full
scale (limit 0.5). A bench that held the top plate at vcm in hold had read a third less feed-through,
so it releases the stage-1 reset 0.2 ns before the switch opens, as the clock generator does.

Drawn comparator: too slow at ss, then an offset from its wiring
----------------------------------------------------------------

The first drawing of the comparator (630 um2, its pairs interdigitated and its wiring mirrored) decided
the 1 mV inputs in 1,147 and 1,112 ps at ss_cold and ss_hot on its extracted netlist, past the 1.0 ns at
which the comparator bench reads them, so two decisions a corner were wrong. The schematic took 918 and
922 ps. A compact redraw (315 um2, 63 fF of wiring against 88 fF) was faster but read 5.5 to 7.7 mV of
offset at every corner.

Cause: the latch nodes carried about 7 fF of wiring each and the drain risers ran 19 um in the first
drawing. In the compact one the drive row and the drain risers sat beside the inp bar alone, the tail's
clock gates reached the inn bar, and in the ABBA latch rows latch_p owned both end strips of each row,
0.9 um2 more junction than latch_n. With every extracted capacitance averaged with its mirror the
offset fell to -0.01 mV, but even with every wiring capacitance deleted the latch decided in 936 ps at
ss_cold, so no drawing of those sizes could meet 1.0 ns.

Fix: the input bars have identical neighbourhoods (vss shields on metal1 and local interconnect outside
both, the rows above the pair lifted 0.6 um, the tail reaching the pair along the axis), the latch rows
are A A B B B B A A with half-width fingers so that each drain owns two inner strips, the cross-coupling
runs on local interconnect in a shorter gap, and the latch PMOS pair is 0.40 um long instead of 0.5
(see the next entry for 0.35). The drawn cell (325 um2, 60 fF of wiring) decides in 684, 972, 978, 523
and 585 ps at tt, ss_cold, ss_hot, ff_cold and ff_hot with a bench offset of -0.07 to +0.17 mV
(clean-clone CI run of commit d5dadb5; its own bench offset from a run of that configuration outside CI). Moving the two drain tracks
0.02 um below the pair's centre took out the +0.05 to +0.1 mV that a faster latch had added.

Shorter latch PMOS: the macro's comparator offset over its budget
-----------------------------------------------------------------

With the latch PMOS at 0.35 um the drawn comparator decided in 904 and 906 ps at ss, but the clean-clone
CI run of commit 9ea6bfb read comparator_offset at 0.0599 LSB sigma over its 5 seeds at ss_hot (0.164,
0.023, 0.023, 0.102 and 0.055 LSB), against the budget of 0.058 and 0.049 with the 0.5 um latch.

Cause: a faster latch leaves the first stage less time to amplify before it regenerates, so the latch's
own mismatch counts more at the input. Seeds 1 and 2 moved by one and two probe steps of 1/64 LSB, and
the model array's sigma at the pins at ss_hot rose from 3.45 to 3.48 mV. On a compact drawing of the
same sizes the latch took 1,110 and 1,123 ps at ss at 0.5 um and 1,034 ps at 0.44 um, both past the
1.0 ns that its bench reads (runs outside CI).

Fix: the latch PMOS is 0.40 um long. The drawn cell decides in 972 and 978 ps at ss, comparator_offset
reads 0.0511 LSB sigma at ss_hot (0.148, 0.039, 0.023, 0.102 and 0.055 LSB), the model array's sigma
at the pins is 3.45 mV at ss_hot, and the model's half-rate spur is -55.24 dBc at worst (ss_cold), in
the clean-clone CI run of commit d5dadb5 (schematic comparator, extracted core).


Trim slice with no ground port: its substrate floated
-----------------------------------------------------

The trim slice had no vss port, so its extraction tied every dummy, shield and substrate capacitance to a
node of its own (untied_substrate, 139 elements), which signoff joins to the simulator's ground through
1 mohm. The 17 fF from each bottom plate and the 8.6 fF from each top plate to the substrate therefore did
not sit on the macro's vss net.

Fix: trim_slice has a vss port, last in its port order, and every substrate tap of the drawing carries
its label, so the extraction puts the substrate on vss. The level above must join vss by metal at one
tap at least. The skew reads 0.012 and 0.001 ns at tt and ss_cold and the trim rows hold.

Drawn comparator in the macro: a slower converter and a stalled core bench
--------------------------------------------------------------------------

With the drawn comparator extracted as Magic writes it, a converter run of 8.5 periods at tt took 278 s
of analysis against 172 s with the comparator's schematic, and the core bench stopped at its first time
step at every corner ("timestep too small", at tt, ss_cold and ss_hot).

Cause: Magic extracts every finger as a device of its own, 54 transistors against the schematic's 26
instances, and 115 wiring capacitors, in each of the 81 comparators of the converter. The core bench
holds all 33 comparators in reset with their SR latches undriven, and the finger-split latches did not
converge there. Tying the two floating poly dummies to vss, another solver method or the default
tolerance did not mend it.

Fix: the macro simulates the drawn cells from a reduced extraction (scripts/reduce_extracted.py, run by
make reduced after each cell's `signoff extract`): parallel fingers merge into one device with nf, MIM
units into one with m, parallel capacitors into one, and in the comparator couplings under 0.1 fF go to
vss. Merging alone left the run at 202 s (+17 %), and with the couplings to vss it took 190 s (+10 %).
The comparator bench on the reduced comparator reads the same offsets within 0.06 mV and the same
decision times within 20 ps as on Magic's extraction, and the core bench runs again (zero-crossing error
0.117 LSB at ss_cold). Each cell's own configuration still signs off Magic's whole extraction.

Drawn comparator in the macro: a larger offset and a half-rate spur over its limit
----------------------------------------------------------------------------------

With the drawn comparator in the macro (reduced extraction), the model bench at every corner read a
half-rate spur above -55 dBc on one of its 20 seeds at every corner, worst -54.58 dBc at ss_cold (seed
16), where the schematic comparator had left 0.3 dB of margin.

Cause: the model's array of 64 comparators at ss_hot (mismatch on, fixed seed) reads 4.94 mV sigma at
the pins on Magic's extraction of the drawn comparator and 4.70 mV on the reduced one, against 3.48 mV
on its schematic (3.90 against 2.88 mV at tt). The midscale offset bench through comparator 16 read
0.0557 LSB sigma at ss_hot (5 seeds, budget 0.058). That cause is not settled. The array draws its
mismatch at one fixed seed, and the extracted netlist, with other devices in another order, takes other
draws. With the latch PMOS at 0.40 um the array at tt read 3.99 mV extracted against 2.77 mV on the
schematic at that seed, but the schematic alone reads 3.63 and 3.42 mV at seeds 2 and 4, so the estimate
from 64 comparators scatters by about as much as the difference. Setting the schematic's latch fingers
to the drawing's four a device moved the schematic's figure to 3.89 mV, and either row alone to 3.92 or
4.15 mV, which is the same scatter. The extracted array at seeds 2 to 4 stopped at ngspice's BSIM4
parameter check (u0 below zero in the clock tail of one comparator), which was not followed further.

Fix: none yet. The macro keeps the comparator's schematic, the drawn comparator stays signed off in its
own configuration, and the item is on the open-items list with these figures.

Drawn sampling switch in the macro: a slow calibration bench
------------------------------------------------------------

In the CI run of commit 8ec8eb8, with the trim array and the sampling switch extracted in the macro,
calibration seeds 1 and 2 reached the bench's 30-minute time-out, where a seed had taken 7 to 10 minutes.

Cause: not the switch alone. The calibration deck of seed 1, shortened to 16 periods and run side by
side in four variants at tt, took 173 CPU s with the switch and the trim array on their schematics,
168 s with the switch extracted, 186 s with the trim array extracted, and had not finished after 18
minutes with both extracted. On short decks with the trim array extracted the extra cost sits in Newton
iterations between the clock edges (24.5 an accepted point against 6.1 on 4 periods), and any element
between the switch's held node and its boosted gate brought it back: its 0.028 fF coupling, 1e-21 F or
1e15 ohm in its place each took about 19,000 iterations on 2 periods against 2,400. So the cost follows
the ordering of the circuit matrix, not what the switch does, which is why grounding couplings could not
help. A 1 Tohm shunt on every node (ngspice's rshunt) brought the 2-period deck back to 2,402 iterations,
and leaks of 1 Tohm on the 18 floating inputs of stages 2 and 3 and the comparators alone to 3,983, so
nodes with no DC path are where Newton stalls. With those leaks and both blocks extracted the 16 periods
took 296 CPU s against 189 s with the switch's schematic. Some other node without a DC path is still to
be found. These were runs outside CI, with the comparator's latch PMOS still at 0.5 um.

With the trim array back on its schematic the calibration bench took the same iterations with the
extracted switch as with its schematic (113,822 against 113,374 on seed 1), but the model bench's core
deck, which holds the same floating inputs, took 616 CPU s at ss_hot against 114 s and ran past the
bench's 15 minutes at ff_cold and ff_hot (run of make yield outside CI at commit 885b319).

Fix: none yet. The macro keeps the switch's schematic, the drawn switch stays signed off in its own
configuration, and the item is on the open-items list. A leak on the floating inputs in every deck, with
each bench's figures checked against the present ones, is the next step.


Drawn trim array in the macro: the half-rate spur over its limit
-----------------------------------------------------------------

With the compact trim array extracted in the macro (and the comparator and the sampling switch on their
schematics), the model's half-rate spur over the specification's 20 seeds read -54.961 dBc at ff_hot on
seed 16, against -55.317 dBc with the slice's schematic. With the sampling switch extracted too, the worst
was -55.026 dBc at ss_hot.

Cause: seed 16 sits on a trim code boundary at every corner, and the extracted slice moves the trim
shifts by a few thousandths of an LSB, which is enough to move its search to the other code. The row has
about 0.3 dB of margin on the 20 seeds (design review H1).

Fix: none yet. The macro keeps the slice's schematic with its top-plate wire estimates, and the trim array
stays signed off in its own configuration (open-items list). The seed that noise decides (design review
H7) is the next step.
