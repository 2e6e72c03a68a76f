# Trim history of channel A, seed 16

In the `make corners` run on the sources of commit 7f1f47f, seed 16 at tt failed the calibration bench's
agreement check. Channel A read +0.1406 LSB before the search at code 16 and -0.2344 LSB after it at
code 15, where the trim step of 0.239 LSB a code predicts -0.098 LSB, so the two figures disagreed by
0.136 LSB against the limit of 0.125 LSB. This note tests whether a node of the channel keeps charge
from the codes that the search tried on its way to 15. It does not: the reading at
code 15 is the same after either history, and the disagreement comes from the solver's tolerance.

All figures are transistor runs of the calibration bench's own netlist of seed 16 at tt (schematic cells
with the extracted core, the deck that `make corners` wrote), with the logic and the probe in Icarus.

## What the bench does

`scripts/trim_history.py decks` takes the run folder of one seed (its `run.sp` and `cells.spice`) and
writes one folder per history. Each deck is the seed's deck with the changes below and the path of the
compiled logic, so every analog device keeps its place and the mismatch draw of `.option seed` is the
same.

| Change | Purpose |
|---|---|
| The logic's outputs for trim_a go to unused nodes, and five PWL sources drive the trim buffers of channel A | the bench sets the code history |
| `.save` of the fine unit, trim plates, bootstrap switches, preamp chain and clock phases of channel A | node voltages for the comparison |
| `write` of the waveforms after the run, and solver options added to `.options` where asked | raw file and tolerance runs |

The code changes 20 ps after a clock rise with a 0.2 ns ramp, as the logic's outputs do through their
bridges. The logic itself still runs and still drives channel B, and the probe reads both channels
before and after the calibration as in the sign-off bench.

| History | Channel A trim code (clock rise of each change) |
|---|---|
| search | 16, 8 (30), 12 (39), 14 (48), 15 (57): the path of seed 16's search, 9 periods a code |
| direct | 16, 15 (57) |
| logic | the logic's own drive, as in the sign-off run (control) |

`scripts/trim_history.py compare` reads two raw files and prints, for every saved node, the difference
between the runs just before chosen edges of a clock of channel A (by default 0.5 ns before the falling
edge of a_samp; `--clock a_strobe --rising` gives the decision instants).

## How to run it

Build the logic (`make rtl`), then write the decks and run them, one thread each:

```
python3 scripts/trim_history.py decks build/signoff/corners_cal/spec/cal/tt_sample_16 build/trim_history
cd build/trim_history/search && ngspice -b run.sp > run.log
cd build/trim_history/direct && ngspice -b run.sp > run.log
python3 scripts/trim_history.py compare build/trim_history/search/search.raw build/trim_history/direct/direct.raw \
    --start 1700 --stop 1770
```

Each deck writes a `.spiceinit` with the sign-off start-up lines (without `set ngbehavior=hsa` the kit's
models are not found). Add `--options reltol=1e-4` to `decks` for the tolerance runs.

## Readings of channel A

Offsets in LSB from the probe's 7-bit bisection (1/32 LSB steps), read from `level_a_before` and
`level_a_after`. The disagreement is that of cal_post with code 15 after the search.

| Run | Tolerance | History | Before, code 16 | After, code 15 | Disagreement | CPU |
|---|---|---|---|---|---|---|
| make corners, seed 16 | reltol 1e-3 | logic | +0.1406 | -0.2344 | 0.136 | 338 s |
| repeat of that deck unchanged | reltol 1e-3 | logic | +0.1406 | -0.2344 | 0.136 | 293 s |
| search | reltol 1e-3 | bench | +0.0469 | -0.2031 | 0.011 | 362 s |
| direct | reltol 1e-3 | bench | +0.0469 | -0.2031 | 0.011 | 360 s |
| search | reltol 1e-4 | bench | +0.1094 | -0.1719 | 0.042 | 949 s |
| direct | reltol 1e-4 | bench | +0.1094 | -0.1719 | 0.042 | 1003 s |
| logic | reltol 1e-4 | logic | +0.1094 | -0.1406 | 0.011 | 913 s |

The bench decks did not reproduce the sign-off reading of +0.1406 LSB at code 16 at the default
tolerance, for the reason given below. The mismatch draw is the same all the same: at reltol 1e-4 the
search, direct and logic decks read channel A at +0.1094 LSB at code 16 and channel B at +0.1094 and
-0.1719 LSB, and at the probe's first strobe (100.9 ns, the same input in every run) g2p - g2n reads
+0.422 mV in the direct deck and +0.425 mV in the logic deck. At the default tolerance channel B reads
+0.0781 LSB at code 16 in all four runs.

The CPU column is ngspice's total analysis time. The two default-tolerance histories read the same
transition at code 15 to the last bit of the probe. At reltol 1e-4 the histories differ by one probe
step (1/32 LSB). The repeat shows that a run is deterministic, and yet the search run, whose only
difference from the sign-off deck before the first trim change is that a PWL source rather than the
logic's bridge holds code 16, reads the channel at code 16 three steps (0.094 LSB) lower. Channel B,
driven by the logic in every run and searched along the same path 16, 8, 12, 14, 15 in all of them,
read -0.1406 LSB after the calibration in the sign-off run and the direct run and -0.1719 LSB in the
search run.

## Node differences at the edges

Search minus direct, default tolerance, in mV. The sampling edge at 1713.6 ns takes the sample that the
probe's first decision at code 15 reads (strobe at 1751.2 ns, read at 1755.75 ns); the edge at
1763.6 ns takes the next one. Values are 0.5 ns before the fall of a_samp and 0.3 ns before the rise of
a_strobe. Nodes are those of channel A's midscale path (xpath_a).

| Node | Search value at 1713.1 ns, V | Sampling edge 1713.6 ns | Sampling edge 1763.6 ns | Strobe 1751.2 ns | Strobe 1801.2 ns |
|---|---|---|---|---|---|
| g2p | 0.9000 | -0.001 | -0.002 | +0.024 | +0.005 |
| g2n | 0.9000 | -0.000 | -0.002 | +0.042 | -0.012 |
| rp2 | 0.9000 | -0.001 | -0.003 | -0.002 | +0.000 |
| rn2 | 0.9000 | -0.000 | -0.003 | -0.002 | +0.000 |
| pp0 | 0.9000 | +0.000 | -0.004 | -0.001 | -0.000 |
| pp1 | 0.9000 | +0.000 | -0.003 | -0.001 | -0.000 |
| pp2 | 0.9000 | -0.000 | -0.002 | -0.001 | +0.000 |
| pp3 | 0.9000 | -0.000 | -0.001 | -0.001 | +0.000 |
| pp4 | 0.9190 | -0.000 | -0.001 | -0.001 | +0.000 |
| pn0 | 0.9190 | -0.000 | -0.006 | -0.001 | -0.000 |
| pn1 | 0.9190 | -0.000 | -0.004 | -0.001 | -0.000 |
| pn2 | 0.9190 | -0.000 | -0.003 | -0.001 | +0.000 |
| pn3 | 0.9190 | +0.000 | -0.001 | -0.001 | +0.000 |
| pn4 | 0.9000 | +0.000 | -0.000 | -0.001 | +0.000 |
| xplates.kb0 | 0.0000 | -0.000 | -0.000 | -0.000 | -0.000 |
| xplates.s0 | 1.8000 | -0.000 | -0.007 | -0.000 | -0.000 |
| xplates.sb0 | 0.0000 | -0.000 | -0.010 | -0.000 | -0.000 |
| xplates.kb1 | 0.0000 | -0.000 | -0.000 | -0.000 | -0.000 |
| xplates.s1 | 1.8000 | -0.000 | -0.007 | -0.000 | -0.000 |
| xplates.sb1 | -0.0000 | -0.000 | -0.010 | -0.000 | -0.000 |
| xplates.kb2 | 0.0000 | -0.000 | -0.000 | -0.000 | -0.000 |
| xplates.s2 | 1.8000 | -0.000 | -0.007 | -0.000 | -0.000 |
| xplates.sb2 | -0.0000 | -0.000 | -0.010 | -0.000 | -0.000 |
| xplates.kb3 | 0.0000 | -0.000 | -0.000 | -0.000 | -0.000 |
| xplates.s3 | 1.8000 | -0.000 | -0.006 | -0.000 | -0.000 |
| xplates.sb3 | 0.0000 | -0.000 | -0.009 | -0.000 | -0.000 |
| xplates.kb4 | 1.8000 | -0.000 | -0.001 | -0.000 | -0.000 |
| xplates.s4 | 0.0000 | -0.000 | -0.006 | -0.000 | -0.000 |
| xplates.sb4 | 1.8000 | -0.000 | -0.007 | -0.000 | -0.000 |
| xunit2.xsp.gate | 2.4124 | +0.109 | -0.371 | +0.000 | +0.000 |
| xunit2.xsp.top | 2.4127 | +0.109 | -0.369 | +0.000 | +0.000 |
| xunit2.xsp.bottom | 0.9000 | +0.001 | +0.005 | +0.000 | +0.000 |
| xunit2.xsp.drive | 0.9001 | -0.004 | +0.009 | +0.000 | +0.000 |
| xunit2.xsp.stack | 1.2542 | +0.003 | -0.016 | +0.000 | +0.000 |
| xunit2.xsn.gate | 2.4173 | +0.166 | -0.374 | +0.000 | -0.000 |
| xunit2.xsn.top | 2.4176 | +0.168 | -0.368 | +0.000 | -0.000 |
| xunit2.xsn.bottom | 0.8999 | +0.004 | +0.010 | +0.000 | -0.000 |
| xunit2.xsn.drive | 0.9000 | +0.001 | +0.015 | +0.000 | -0.000 |
| xunit2.xsn.stack | 1.2565 | +0.006 | -0.015 | +0.000 | -0.000 |
| a_rst1 (top level) | 1.8000 | -0.000 | -0.000 | +0.000 | -0.000 |
| tap18 (top level) | 0.9000 | -0.001 | -0.026 | -0.001 | -0.000 |
| tap19 (top level) | 0.9190 | -0.001 | -0.028 | -0.001 | -0.000 |
| vcm (top level) | 0.9000 | +0.000 | -0.000 | +0.000 | +0.000 |
| vbn (top level) | 0.7115 | +0.040 | -0.058 | +0.001 | +0.058 |

No node of the fine unit, the trim slice or the plate switches depends on the history by more than
0.01 mV at the sampling edges. The plates pp0..pp4 and pn0..pn4 agree within 6 uV, and the XOR outputs
s0..s4 and sb0..sb4 of the trim plates within 10 uV. The trim slice has no internal node, and the reset
switches xrgp and xrgn have none besides g2p, g2n, a_rst1 and vcm. The bootstrap
capacitor nodes (top, gate) differ by up to 0.37 mV, which moves the sampled bottom plates rp2 and rn2
by 3 uV in common mode. At the decision, g2p - g2n differs by 0.018 mV between the histories, where one
trim code moves it by 0.71 mV (1.43 mV between codes 14 and 16 at 1400.9 ns in the same runs), so the
history moves the channel by less than 0.01 LSB. In the two reltol 1e-4 runs of the same histories the
differential g2p - g2n at the decision differs by 0.002 mV.

## Finding

The disagreement of seed 16 is the solver's error, not charge kept from an earlier code. Under the
bench's `.options klu bypass=1` with ngspice's default reltol of 1e-3, the stage-2 inputs a2p and a2n,
which float on their coupling capacitors after rst2 opens, carry a differential error of about 0.3 mV
at the decision. At the first strobe of the probe (100.9 ns, identical inputs in all runs),
a2p - a2n reads +0.138 mV at reltol 1e-3 and +0.43 to +0.48 mV at reltol 1e-4, and at 150.9 ns
-0.905 mV against -1.174 mV, while g2p - g2n agrees within 0.02 mV. Referred to the channel input this
is a few probe steps, and it changes whenever the time steps change (another source's breakpoints,
another trim history of the other channel). The probe takes one decision at each level, so each of the
two readings carries this error, and their difference can reach the check's 0.125 LSB.

The same holds for the other channel and for a passing seed. Seed 2's deck from the same `make
corners` run, with the logic's drive and reltol 1e-4, is the control.

| Run | Tolerance | Channel | Before | After, code 15 | Disagreement | CPU |
|---|---|---|---|---|---|---|
| make corners, seed 2 | reltol 1e-3 | A | +0.1406 | -0.1094 | 0.011 | 401 s |
| make corners, seed 2 | reltol 1e-3 | B | +0.1094 | -0.1406 | 0.011 | 401 s |
| logic, seed 2 | reltol 1e-4 | A | +0.1406 | -0.1094 | 0.011 | 959 s |
| logic, seed 2 | reltol 1e-4 | B | +0.1406 | -0.1094 | 0.011 | 959 s |
| logic, seed 16 | reltol 1e-4 | B | +0.1094 | -0.1719 | 0.042 | 913 s |
| logic, seed 16, bypass=0 added | reltol 1e-3 | A | +0.1406 | -0.2344 | 0.136 | 351 s |
| logic, seed 16 | reltol 3e-4 | A | +0.0469 | -0.2031 | 0.011 | 583 s |
| logic, seed 16 | reltol 3e-4 | B | +0.1094 | -0.1719 | 0.042 | 583 s |

In the bypass=0 run every figure equals the sign-off run's to the last digit, so either device bypass
does not touch this error or the later `bypass=0` on the `.options` line was not applied. That run
settles nothing.

## Mend

No cell needs a change. The bench needs a tighter solver tolerance on the `.options` line of the
calibration bench. With `reltol=1e-4`, seed 16 agrees within 0.011 LSB (channel A) and 0.042 LSB
(channel B) and seed 2 within 0.011 LSB, but a seed then takes 913 to 1003 s with two runs on the
machine, above the 15 minutes that the design review allows a calibration seed (F3). With `reltol=3e-4`
seed 16 agrees within 0.011 and 0.042 LSB in 583 s. Its channel A still reads two probe steps lower at
code 16 than at reltol 1e-4, so the readings keep about 1/16 LSB of solver error, a quarter of the
spread seen at the default. Before the bench takes `reltol=3e-4`, rerun all 20 seeds of `make corners`
with it. Only seeds 16 and 2 were run here, and seeds 3, 5 and 18 were not rerun.

## Runs

All runs were made in scratch folders outside the repository from the `make corners` decks of seeds 16
and 2 at tt (commit 7f1f47f), with the logic compiled in that run's build, two ngspice runs at a time on
one thread each.

| Run | Command |
|---|---|
| search, direct (reltol 1e-3) | `trim_history.py decks RUN16 OUT`, then `ngspice -b run.sp` in each folder |
| repeat | the seed's `run.sp` unchanged, with the sign-off `.spiceinit` |
| search, direct, logic (reltol 1e-4) | `trim_history.py decks RUN16 OUT --history NAME --options reltol=1e-4` |
| logic, seed 2 (reltol 1e-4) | `trim_history.py decks RUN2 OUT --history logic --options reltol=1e-4` |
| logic, bypass=0 | `trim_history.py decks RUN16 OUT --history logic --options bypass=0` |
| logic, reltol 3e-4 | `trim_history.py decks RUN16 OUT --history logic --options reltol=3e-4` |
