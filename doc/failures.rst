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
