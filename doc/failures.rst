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
