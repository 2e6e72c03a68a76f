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
