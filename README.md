# needle-interp

needle-interp is an 8-bit, 40 MS/s two-step ADC macro for the baseband of a narrowband receiver, built
on the SKY130 process at transistor level. A 4-bit coarse flash picks one of 16 reference windows, and one
of two fine channels resolves the input inside it. The fine channels take alternate samples, so each has two
clock periods for a conversion. Every preamplifier stores its own offset on the capacitors that it drives
while the input is sampled, and the fine thresholds between reference taps come from capacitive
interpolation (5 to 9 to 17 to 33). At power-up a calibration trims the two fine channels to the same
midscale transition, so that no spur sits at half the sample rate.

Four blocks are drawn in Magic, each by a short script in `layout/` and each signed off in its own
configuration (DRC, LVS, extraction and its row on the extracted netlist): one fine channel's preamps and
interpolation array (`interp_core`), the trim array (`trim_slice`, which holds Cs and the five trim bits
of a fine unit, and `trim_plates`), the comparator, and the bootstrapped sampling switch. Every
simulation of the macro uses the interpolation core as extracted from its layout, and the other blocks
from their schematics with estimated wire loads. The trim array, the comparator and the sampling switch
are drawn and signed off, but the macro keeps their schematics for now (open-items list): with the trim
array or the comparator extracted the model's half-rate spur passes -55 dBc on one seed of the
specification's 20, and with the switch extracted the model bench's core deck runs past its time-out at
the fast corners. `make reduced` writes the extraction with parallel devices merged that the macro
would take for the trim array.

![Drawn interpolation core](doc/interp_core_layout.png)

| Trim slice | Trim plate switches | Comparator | Sampling switch |
|---|---|---|---|
| ![Trim slice](doc/trim_slice_layout.png) | ![Trim plates](doc/trim_plates_layout.png) | ![Comparator](doc/comparator_layout.png) | ![Sampling switch](doc/bootstrap_switch_layout.png) |

```
            +---------------- coarse flash (15 units) ---------------+   coarse[14:0]
inp, inn -->| bootstrapped switch, Cs, preamp, coupling, comparator   |---------+
  cal switch+--------------------------------------------------------+          |
     |                                                                           v
     |   vrefp --[ res_high_po ladder, 36 segments, taps 0..36 ]-- vrefn    bank select (per channel)
     |                 |                                  |                      |
     |           bank lines A                      bank lines B   <--------------+
     v                 v                                  v
  fine channel A (even samples)                fine channel B (odd samples)
  5 sampling units, trim slices  ->  preamps 5 -> 9 -> 17 -> 33 comparators     fine_a[32:0], fine_b[32:0]
clk, rst_n --> clock generator (phases, channel toggle)     constant-gm bias     chan
cal_short, trim_a[4:0], trim_b[4:0] <-- calibration logic (SystemVerilog)
```

The output code is D = 16 s - 16 + f, where s counts the coarse comparators that read high and f the fine
comparators 1 to 32 of the channel that took the sample. Thermometer counting and this overlap correction
are done by the measurement code in `measure/`.

## Signals

| Port | Direction | Domain | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | supply and ground |
| inp, inn | in | analog | differential input, 1.2 Vpp full scale, common mode 0.9 V |
| vrefp, vrefn | in | analog | ladder ends, 1.2375 V and 0.5625 V |
| vcm | in | analog | 0.9 V, the reset level of every preamp and comparator input |
| clk | in | digital | 40 MHz clock, 50 % duty cycle |
| rst_n | in | digital | active-low reset of the channel toggle |
| cal_short | in | digital | high: the input pins are disconnected and the internal input lines held at vcm |
| trim_a[4:0], trim_b[4:0] | in | digital | trim codes of the fine channels |
| coarse[14:0] | out | digital | coarse thermometer |
| fine_a[32:0], fine_b[32:0] | out | digital | fine thermometers; comparator 0 is the under-range flag |
| chan | out | digital | low while channel A samples |

Hold rst_n low for at least 100 ns and release it no earlier than 3 us after the supply is in range, so that
the bias has settled before a calibration starts. A conversion's coarse bits are valid half a period after
the rising edge that follows its sample, and its fine bits half a period after the second rising edge.
A calibration started right at the end of a 1 us supply ramp gave the same trim codes as one started
3 us later, at seeds 1 to 3 at ss_cold and 1 and 2 at ss_hot (`make supply-ramp`, schematic + extracted
core, 77 CPU minutes, run outside CI); the record is `doc/supply_ramp.md`.

## Results

The converter, calibration, model and block tables below come from `.ci/run` on a clean clone of commit
38348b5 (2026-12-21, 33 minutes of wall time on 8 cores), before the trim array, the comparator and the
sampling switch were drawn. Since then the comparator's latch PMOS is 0.40 um long instead of 0.5, the
core bench runs at reltol 3e-4, Cs sits in the trim slice, and the model draws channel gain and skew, so
those tables are not yet those of the present sources; the drawn blocks' own tables and the spur yield
name their runs. The converter and block figures are from the schematics with the interpolation core
extracted from its layout (tagged schematic + extracted core), each drawn block's own rows from that
block extracted alone (extracted), and the rest from the schematics. The real-number model's figures
are tagged model; its parameters come from block decks that the same bench runs. The corners are tt
(1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 C and 85 C, resistors and capacitors high) and ff_cold and
ff_hot (1.98 V, -40 C and 85 C, resistors and capacitors low).

In that run both configurations of the time ended SIGNOFF PASS. Runs of the present sources outside CI:
the four drawn blocks' configurations ended SIGNOFF PASS (bootstrap_switch, comparator and interp_core
in the clean-clone CI run of commit 9ea6bfb, trim_array in its run at commit d31a8f7), and the model bench
at every corner met half_rate_spur with -55.29 dBc at worst (ss_cold) on the specification's 20 seeds.

The datasheet `doc/datasheet.md` (`make datasheet`) gathers every figure of the sign-off runs at every
corner, tagged model, schematic, schematic + extracted blocks, extracted or logic, with the `make corners`
run, the `make yield` summary, the noise estimates and the curves.

### Whole converter (schematic + extracted core)

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| SNDR, 8.125 MHz at -1 dBFS, 40 MS/s (dB) | 45 at tt, 42 at every corner | 48.47 | 47.90 | 48.82 | 48.03 | 47.77 |
| SNDR of an ideal quantizer at the fitted phase (dB) | | 48.89 | 49.38 | 48.89 | 48.99 | 49.00 |
| SFDR (dB) | | 56.1 | 57.4 | 57.9 | 57.2 | 56.5 |
| fs/2 bin of the 64-sample record at trim codes 16 and 16, not the spur (dBc) | | -62.0 | none | -74.0 | none | -62.1 |
| Fitted amplitude (LSB, 114.1 at the source) | | 110.7 | 111.4 | 110.9 | 110.2 | 112.1 |
| Power, supply and reference pins (mW) | 8 at tt | 6.03 | 4.28 | 5.12 | 7.04 | 8.66 |
| Samples with a bank not selecting exactly one segment | 0 | 0 | 0 | 0 | 0 | 0 |
| Bubbles in the coarse and fine thermometers, fine codes out of the window | | 0 | 0 | 0 | 0 | 0 |

At 50 MS/s and tt the SNDR is 48.57 dB (stretch row, at least 42 dB), against 48.89 dB for an ideal
quantizer, at 6.52 mW. Every corner lies within 1.5 dB of the ideal quantizer (design review F1). The
fitted amplitude is 1.8 to 3.4 % under the source at every corner, a linear gain of the sampling path.

The fs/2 bin of a 64-sample record is not the half-rate spur. Quantization leaves about 0.07 LSB sigma
on the mean of each channel's 32 samples, so two channels with equal offsets give a bin near -64 dBc
that scatters by several dB, as the bins above do, from -62.1 dBc to none at all where the two
channels' sums come out equal (design review G4). The spur after
calibration comes from the model's 4096-sample records below.

### Calibration, five mismatch seeds at tt (schematic)

The calibration logic runs as RTL with a full-scale sine (0 dBFS, 8.125 MHz, 50 ohm) at the pins for
the whole search, on the midscale paths of both fine channels. Offsets are the midscale transitions in
LSB, read by the bench's probe to 1/32 LSB before and after the search. The check is the distance of the
offset after the search from the offset before it moved by the trim step to the found code, at most
0.125 LSB on every seed.

| Seed | A before | B before | Mismatch before | Trim A | Trim B | A after | B after | Mismatch after (limit 0.35) | Check | Analysis (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.078 | 0.047 | 0.031 | 15 | 15 | -0.172 | -0.172 | 0.000 | 0.020 | 10.1 |
| 2 | 0.172 | 0.109 | 0.062 | 15 | 15 | -0.078 | -0.141 | 0.062 | 0.011 | 9.6 |
| 3 | 0.109 | 0.078 | 0.031 | 15 | 15 | -0.141 | -0.141 | 0.000 | 0.020 | 7.5 |
| 4 | 0.109 | 0.016 | 0.094 | 15 | 15 | -0.172 | -0.234 | 0.062 | 0.042 | 7.0 |
| 5 | 0.078 | 0.047 | 0.031 | 15 | 15 | -0.172 | -0.172 | 0.000 | 0.020 | 9.3 |

The bench runs at reltol 3e-4. At ngspice's default of 1e-3 the floating stage-2 inputs carried up to
0.3 mV of solver error at a decision, so a probe reading could move by a few steps: seed 5 read channel
A at -0.078 LSB before the search and stopped at code 16, where at 3e-4 it reads +0.078 and stops at 15,
and seed 16 of a 20-seed run failed the check by 0.136 LSB (design review G3, `doc/trim_history.md`).
The twenty seeds of `make corners` at the new tolerance are in `doc/corners_cal.md`. A seed took 7.0 to
10.1 minutes of analysis, against the bench's time-out of 30 minutes.

### Drawn blocks (extracted)

Each block's own configuration runs Magic and KLayout DRC, netgen LVS, a capacitance-only extraction
and its bench on the extracted netlist at every corner it names. The figures of interp_core, the
comparator and the sampling switch come from the clean-clone CI run of commit 9ea6bfb, those of the trim
array from its own sign-off run at commit d31a8f7 (the fine unit had no top-plate wire estimate then).

| Block | Area (um2) | Wiring (fF) | DRC errors, Magic and KLayout | LVS | Verdict |
|---|---|---|---|---|---|
| `interp_core` (one fine channel's preamps and interpolation array) | 107,273 | 3,122 | 0, 0 | match | SIGNOFF PASS |
| `trim_slice` (Cs and the five trim bits of both sides, 14 by 8 units a side) | 2,994 | | 0, 0 | match | SIGNOFF PASS |
| `trim_plates` (plate switches of the five bits) | 1,978 | | 0, 0 | match | (with trim_slice) |
| `comparator` | 325 | 59.9 | 0, 0 | match | SIGNOFF PASS |
| `bootstrap_switch` | 491 | 38.0 | 0, 0 | match | SIGNOFF PASS |

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Interpolated zero-crossing error (LSB) | at most 0.25 | | 0.101 | 0.079 | | |
| Gain to the comparators | | | 14.02 | 15.34 | | |
| Trim step (LSB) | at most 0.25 | 0.2387 | 0.2394 | 0.2405 | 0.2395 | 0.2388 |
| Trim range, smaller end (LSB) | at least 3.5 | 3.685 | 3.689 | 3.689 | 3.682 | 3.682 |
| Wrong comparator decisions at plus and minus 1 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 mV decision time (ps) | | 644 | 904 | 906 | 502 | 554 |
| Kickback at the pins (mV) | | 306 | 269 | 313 | 271 | 326 |
| Sampling switch on-resistance, 0.5 to 1.3 V (kohm) | at most 5 | 0.331 | 0.379 | 0.519 | 0.191 | 0.350 |
| Boosted gate over the supply while on (V) | at most 0.1 | -0.283 | -0.192 | -0.214 | -0.359 | -0.411 |
| Gate over the supply while off (V) | at most 0.1 | 0.086 | 0.086 | 0.081 | 0.093 | 0.074 |
| Hold feed-through at full scale (LSB) | at most 0.5 | 0.158 | 0.149 | 0.148 | 0.170 | 0.168 |

The core bench now runs at reltol 3e-4 (design review H5) and the fine unit's Cs sits in the trim slice's
schematic, so the core's figures moved from 0.089 and 0.076 LSB and gains of 13.81 and 15.29 (CI run of
commit 38348b5). The comparator's own bench reads a bench offset of -0.05 to +0.21 mV on the drawn cell.
The macro simulates the trim array, the comparator and the sampling switch from their schematics. With
the trim array extracted in the macro, the model's half-rate spur read -54.96 dBc at ff_hot on seed 16,
which sits on a trim code boundary at every corner (-55.32 dBc with its schematic). Drawn, the comparator's offset sigma at the pins over the model's array of 64 comparators
reads 4.94 mV at ss_hot on Magic's extraction against 3.48 mV on the schematic (runs outside CI at commit
0b9eada), and with it the model's half-rate spur passed -55 dBc on one of the 20 seeds at every corner.
With the extracted switch, the calibration bench's first 16 periods took more than 9 CPU minutes against
2.5 on the schematic, and two seeds of a CI run reached the bench's 30-minute time-out (failure notes,
open-items list). A converter run of 8.5 periods at tt took 171.7 s of analysis with the trim array
extracted against 172.4 s on its schematic, 258.3 against 254.9 s (+1.4 %) with the switch extracted as
well (two runs side by side under load at commit 0b9eada), and 194.2 against 180.2 s (+7.8 %, but
+12.9 % of CPU time in all) with all three new blocks extracted.

### Comparator offset (schematic + extracted core)

| Figure | Budget | ss_hot |
|---|---|---|
| Sigma over 5 seeds of the midscale transition through the drawn core and comparator 16 (LSB) | 0.058 | 0.049 |

The bench runs at reltol 3e-4 (0.046 at 1e-4 in a run outside CI). At ngspice's default reltol of 1e-3
the floating stage-2 inputs carried solver error into the bisection, which read 0.066 LSB at ss_hot and
0.047 to 0.066 LSB at the other corners (runs outside CI of the earlier sources, not rerun at 3e-4).
Only ss_hot is in CI. The budget, the changes tried and the tolerance runs are in the offset budget of
the fine channels (`doc/`).

### Real-number model (model, parameters from schematic + extracted core)

The bench `model` simulates the blocks at the corner (the drawn core extracted, the rest schematic;
the core through the core bench's own deck, the others through short decks in `benches/model/`), writes
their figures as the model's parameters, and runs the SystemVerilog model in `model/` under
Icarus. Each of 20 fixed seeds draws an offset for every comparator from the sigma of the bench's own
comparator array, calibrates both channels with `rtl/cal_ctrl.sv` through comparator 16 with the
noise estimate, and then converts a 4096-sample sine at -1 dBFS and 8.0 MHz, a 4096-sample sine at
19.99 MHz and a ramp of 32 samples a code. The 64-sample record is that of the converter bench, sampled
at the instant that the bench measures on the transistors, with no mismatch and trim codes 16 and 16
as in the converter bench. Worst seeds are printed.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Half-rate spur after calibration, worst of 20 seeds (dBc) | at most -55 | -55.56 | -55.36 | -55.39 | -55.85 | -55.32 |
| Its seed, and its trim codes A and B | | 7, 15, 14 | 16, 15, 14 | 16, 15, 14 | 15, 15, 14 | 17, 14, 15 |
| Seeds above -55 dBc | | 0 | 0 | 0 | 0 | 0 |
| DNL, worst seed (LSB) | at most 0.5 | 0.219 | 0.219 | 0.219 | 0.219 | 0.281 |
| Missing codes | 0 | 0 | 0 | 0 | 0 | 0 |
| INL, worst seed (LSB) | | 0.244 | 0.212 | 0.188 | 0.213 | 0.213 |
| SFDR near Nyquist, worst seed (dBc) | 60, stretch | 55.26 | 55.33 | 55.36 | 56.13 | 55.31 |
| SNDR of the 64-sample record (dB) | 45 at tt, stretch | 49.21 | 49.25 | 48.85 | 49.08 | 49.21 |
| SNDR of the 4096-sample sine, no mismatch (dB) | | 48.82 | 48.84 | 48.82 | 48.78 | 48.77 |
| Transistor part of the bench (CPU s) | budget 360 | 182 | 184 | 178 | 261 | 211 |

`make cal` prints both calibrations at tt. On the model, 20 seeds end at trim codes 14 to 15 with
residuals of -0.26 to +0.02 LSB; on transistors, five seeds end at codes 15 and 16 (table above). The
model's midscale offset before calibration is about +0.21 LSB at code 16 without mismatch, against
+0.08 LSB on the calibration bench without mismatch (review of commit bcfe71c), because its core deck
drives the bottom plates straight and leaves out the sampling switches' charge. That part is the same
in both channels, so it moves the codes that the search finds but not the half-rate spur.

The DNL comes from a ramp with 32 samples a code, so it is resolved to 1/32 LSB. The worst DNL is
0.281 LSB at ff_hot, seed 17, and the worst spur -55.32 dBc at ff_hot, seed 17. The model's SNDR on the
64-sample record lies 0.74 dB above the transistors' 48.47 dB at tt in the same run, inside the 1.5 dB
of the agreement goal (model_agreement_db). The largest spur near Nyquist is the half-rate tone itself,
so the stretch row sfdr_nyquist is missed by the same channel difference that the 5-bit trim leaves
(open-items list). Runs of the bench outside CI, one corner at a time, gave the same figures.

Parameters that the bench measured (the array of 64 comparators at one fixed seed with mismatch on;
noise figures are estimates from `.noise` and from kT/C):

| Parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Largest zero-crossing error, extracted core (LSB) | 0.112 | 0.089 | 0.076 | 0.118 | 0.097 |
| Zero crossing of comparator 16, extracted core (LSB) | 0.077 | 0.061 | 0.063 | 0.056 | 0.089 |
| Gain to the comparators, extracted core | 14.33 | 13.81 | 15.29 | 13.10 | 12.71 |
| Comparator offset sigma at its pins (mV), at the channel input (LSB) | 2.88, 0.043 | 3.07, 0.048 | 3.45, 0.048 | 2.32, 0.038 | 2.92, 0.049 |
| Comparator noise, estimate (uV rms) | 549 | 436 | 611 | 425 | 643 |
| Sampling noise kT/C, estimate (uV rms) | 216 | 167 | 207 | 220 | 273 |
| Largest coarse threshold error (LSB, overlap 8) | 2.18 | 1.07 | 1.48 | 1.46 | 3.61 |
| Largest trim step (LSB) | 0.2388 | 0.2399 | 0.2392 | 0.2389 | 0.2391 |
| Sampling instant after the clock's rise (ns) | 12.873 | 13.162 | 12.999 | 12.771 | 12.698 |

The comparator alone gives 0.048 LSB sigma at ss_hot over 64 comparators, against 0.066 LSB over the
five seeds of the row comparator_offset, which runs the whole midscale path. Five seeds scatter a sigma
by a factor of 0.35 to 1.67, so the two agree. One-off runs of the array at seeds 2 and 3 gave 0.063
and 0.057 LSB. The model draws every comparator from this sigma and leaves out the preamps' own
residual mismatch, which the auto-zero stores.

### Spur yield (model)

The half-rate spur after calibration is a yield on the 5-bit trim. `make yield` ran the model on 1,000
fixed seeds at every corner with the parameters that the model bench measured there (model bench at
commit 0b9eada, with the sampling switch extracted as well, which the macro no longer does, about 33 minutes of wall time on five cores; the model's CPU time was not counted,
because the summary was written again from the same seed tables after a fix of its reading of an empty
tone bin). The interval is the exact 95 % binomial interval. CI keeps the specification's 20 seeds.

| Corner | Seeds | Above -55 dBc | Share | 95 % interval | Worst spur (dBc) | Its seed, trim A, B | Worst DNL (LSB), seed | Worst image tone (dBc), seed | Model CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1000 | 1 | 0.10 % | 0.003 to 0.556 % | -54.73 | 702, 14, 15 | 0.282, 962 | -52.56, 363 | not counted |
| ss_cold | 1000 | 1 | 0.10 % | 0.003 to 0.556 % | -54.73 | 702, 14, 15 | 0.281, 211 | -40.94, 762 | not counted |
| ss_hot | 1000 | 1 | 0.10 % | 0.003 to 0.556 % | -54.73 | 702, 14, 15 | 0.282, 665 | -52.21, 501 | not counted |
| ff_cold | 1000 | 1 | 0.10 % | 0.003 to 0.556 % | -54.87 | 702, 14, 15 | 0.282, 962 | -55.22, 363 | not counted |
| ff_hot | 1000 | 0 | 0.00 % | 0.000 to 0.368 % | -55.26 | 702, 14, 15 | 0.281, 870 | -58.24, 363 | not counted |

The worst seed, 702, ends at trim codes 14 and 15 at every corner. The image tone is the interleaving
image of the 8 MHz sine, from the channel gain and skew that the model draws for each seed (design review
H2); at ss_cold the model's channel-front deck gives a gain sigma of 0.39 % and a skew sigma of 29.9 ps,
against 0.05 to 0.10 % and 1.4 to 4.0 ps at tt and the fast corners.

### Blocks

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Trim step (LSB) | at most 0.25 | 0.2390 | 0.2392 | 0.2389 | 0.2388 | 0.2395 |
| Trim range, smaller end (LSB) | at least 3.5 | 3.698 | 3.699 | 3.699 | 3.698 | 3.698 |
| Bias start-up after a 10 us supply ramp (us) | at most 2 | 0 | 0 | 0 | 0 | 0 |
| Latch flips in 20 ns of comparator reset | 0 | 0 | 0 | 0 | 0 | 0 |
| Wrong comparator decisions at plus and minus 1 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 mV decision time (ps) | | 661 | 919 | 922 | 504 | 581 |
| Kickback at the pins, single-ended and differential (mV) | | 337, 3.4 | 305, 2.1 | 334, 1.8 | 317, 6.3 | 351, 5.1 |
| Conversion history, after -100 against +100 LSB (LSB) | at most 0.5 | 0.008 | 0.026 | 0.078 | | |
| Mid-rail switch on-resistance, 0.5 to 1.25 V (kohm) | at most 5 | 0.82 | 0.99 | 1.27 | 0.51 | 0.76 |
| Reference line settling to 0.1 LSB (ns) | at most 5 | 2.16 | 2.76 | 3.48 | 1.30 | 1.65 |
| Ladder tap error (LSB) | at most 0.05 | 0.00001 | 0.00001 | 0.00007 | 0.00001 | 0.0009 |
| Preamp gain into its interpolation load | 3 to 4.5 | 4.14 | 3.98 | 4.05 | 4.26 | 4.15 |
| Preamp common-mode settling to 1 % of a current step (ns) | at most 5 | 3.84 | 3.98 | 4.52 | 2.74 | 3.06 |
| Its decay ratio after the first overshoot | at most 0.3 | 0.136 | 0.149 | 0.142 | 0.132 | 0.119 |
| Coarse against fine sampling instant (ns) | at most 0.1 | 0.016 | 0.075 | | | |
| Comparator input noise, estimate from .noise (uV rms) | | 550 | 437 | 612 | 426 | 644 |

The crossed corners (slow transistors at -40 C and 1.98 V, fast ones at 85 C and 1.62 V, and the
passives opposite to the transistors) are in `doc/crossed_corners.md`, from a run of `make crossed` on the
sources of commit cdfc0c1 before the switch bench's shunt was added. Every block row holds there but the
coarse against fine sampling instant, 0.117 and 0.149 ns at two crossings, which is on the open-items
list.

### Calibration logic (logic)

The self-checking testbench `benches/cal_ctrl_bench.sv` runs `rtl/cal_ctrl.sv` in Icarus around the
model's two fine channels, with the nominal parameter file in `tests/cases/` and fixed seeds. Each case
checks the trim codes that the search ends at, and on every clock edge it checks for unknown outputs,
the reset state, cal_short against cal_done, the trim codes held for nine periods, and nothing moving
after cal_done.

| Case | What it does |
|---|---|
| code_sweep | every code 0 to 31, channel A at c and B at 31 - c, without noise: the exact code |
| past_the_ends | crossings 0.5 step to 10 LSB past either end: the search stops at 0 or 31 |
| one_wrong_reading | the fourth, sixth or eighth period's reading of every bit inverted: the exact codes |
| reset_in_search | rst_n pulsed at eight points of the search, then new offsets: a clean restart and the new codes |
| mismatch_seeds | 20 of the model's mismatch seeds at its nominal noise |
| noisy_comparator | noise of a third of a step, 1000 searches of both channels: at most 80 of 2000 end off the noise-free code |

The reset test `benches/cal_ctrl_reset.sv` holds rst_n low with the inputs unknown and then known, three
times (at power-up, after a search, and in a search whose trim codes had gone unknown), and counts the
output bits that are unknown after reset at 462 instants. A copy with one register left out of reset
reads 5, 1 and 1 for trim_b, cal_done and cal_short. The planted fault `majority_first_vote` (each bit
decided by its first vote alone) makes the bench report 7 failed checks.

The flow `benches/calflow.py` takes the logic through OpenROAD-flow-scripts on sky130_fd_sc_hd with the
configuration and constraints in `flow/cal_ctrl/`: a 20 ns clock (the 50 MS/s rate), the slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, and a 5 % derate on cell and net delays. The
slack is read on the routed block with the flow's final OpenRCX extraction, the same nominal parasitics
at both corners, since the platform has one rule set. The hot Liberty at both ends gave milder figures
(4.86 ns setup at ss, 100 C and 0.264 ns hold at ff, 100 C, one run outside CI).

| Figure | Limit | Value |
|---|---|---|
| Failed checks of the self-checking bench | 0 | 0 |
| Outputs unknown after reset | 0 | 0 |
| Worst setup slack, slow and fast corners (ns) | at least 0 | 4.82 (slow) |
| Worst hold slack, slow and fast corners (ns) | at least 0 | 0.256 (fast) |
| Detailed-routing DRC markers and antenna violations | 0 | 0 |
| Cells without taps and fillers | | 166, of them 33 flip-flops |
| Die (um2) | | 3269, 57.2 um square |

![Routed calibration logic](doc/cal_ctrl_layout.png)

The picture is drawn by `scripts/layout_png.py` from the flow's GDS, as is that of the drawn core.

### Simulation cost

Minutes of analysis of each bench in the same run on 8 cores, from ngspice's rusage in each run's log,
which leaves out the loading of the kit's models (7 to 12 s a run). ngspice takes that time from the wall
clock: a probe deck (a transient of a resistor, capacitor and diode) alone gave 196.5 s of analysis for
196.5 CPU s, and the same deck sharing its core with a busy loop for its first 30 s gave 208.0 s of
analysis for 188.4 CPU s. So the table is the CPU time where each run had a core to itself, and above it
where runs shared cores. The whole CI run took 216.0 CPU minutes (213.4 user and 2.6 system, the
children of `.ci/run`) and 33 minutes of wall time, over the 200 CPU minutes that keep a run on two cores
inside the 120-minute stop; the budget stays on the open-items list. The calibration bench at reltol
3e-4 costs about 14 minutes more than at the default (43.4 against 29.6). The flow and the logic bench, the planted faults,
the build and the tests, the loading of the models and the Icarus runs make up the rest beside the
table's total.

| Bench | Runs | Minutes of analysis | Longest run |
|---|---|---|---|
| converter | 5 corners | 95.1 | 24.9 (ff_cold) |
| cal | 5 seeds at tt | 43.4 | 10.1 (seed 1) |
| model, its block decks (the Icarus part adds about 0.5 a corner) | 5 corners | 18.0 | 4.8 (ff_cold) |
| converter50 | tt | 16.3 | 16.3 |
| comparator_offset | 5 seeds at ss_hot | 5.9 | 1.3 |
| history | tt, ss_cold, ss_hot | 3.6 | 1.3 (tt) |
| core, in the macro's run and in the drawn core's run | ss_cold, ss_hot, twice | 5.2 | 1.9 (ss_hot) |
| sampling | tt, ss_cold | 2.9 | 1.5 (ss_cold) |
| switches | 5 corners | 2.7 | 0.7 (ff_cold) |
| trim | 5 corners | 1.2 | 0.3 (ff_cold) |
| comparator, comparator_noise, preamp, preamp_noise, ladder, bias | 5 corners each | 0.2 | |

The flow took 2.6 CPU minutes on two cores and the logic bench about 6 CPU seconds (their logs in
the run folders of calflow and calbench).

## Tools

The project needs these tools on the path: ngspice 45, xschem, Magic, netgen, KLayout, Icarus Verilog 13,
OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy and matplotlib,
tclsh, and the sign-off command `signoff`, with the SKY130 kit under `$PDK_ROOT`. `signoff run
signoff/needle_interp.toml` judges every row of the specification, and `signoff run` on
`signoff/interp_core.toml`, `trim_array.toml`, `comparator.toml` and `bootstrap_switch.toml` each drawn
block (DRC, LVS, extraction and its bench on the extracted netlist). Only the last line
`SIGNOFF PASS` of a run means signed off. Rows and parts that are not met or not built yet are listed in
`signoff/pending` with their reason and figures.

## Use

Run the whole converter at the typical corner and print its SNDR:

    make typical

Run the project's tests:

    make test

Draw the interpolation core, check it with DRC and LVS, rerun its bench on the extracted netlist and
print the zero-crossing error and the gain at ss_cold and ss_hot:

    make core

`make layout` draws every block in `layout/`, and `make reduced` extracts the trim array through its
configuration and merges its parallel devices into `build/reduced/`, the form in which the macro's
configuration would simulate it. Each simulating target builds both first.

Run the model on 1,000 fixed seeds at every corner, with the parameters that the model bench measures
there, and write the share of seeds above -55 dBc with its 95 % interval, the worst spur with its seed
and trim codes, the worst DNL and the worst image tone to `doc/spur_yield.md` (about 150 CPU minutes on
five cores; `YIELD_SEEDS`, `YIELD_CORNERS` and `YIELD_JOBS` select a part):

    make yield

`make corners` runs the converter at every corner and the calibration on twenty fixed mismatch seeds,
and writes every table and the end of every log to `build/signoff/corners.md`, failures too. A whole
run at commit 7f1f47f took 217 CPU minutes and 51 minutes of wall time on five cores; its summary is
committed as `doc/corners.md`. Its converter part ends with exit status 1 only because `signoff sim`
with every corner named also judges the rows that the specification sets at tt alone (power 8.66 mW at
ff_hot against the 8 mW set at tt). Its calibration part ends with exit status 1 because seed 16 fails
the trim-step check (design review G3). `make crossed` runs the block
benches once at the crossed corners and writes `doc/crossed_corners.md`. `make cal` runs the start-up
calibration at tt on transistors (five mismatch seeds) and on the model (twenty seeds), and prints the
trim codes and the offsets before and after of both. `make model` runs the model bench at one corner
(`MODEL_CORNER`, default tt).

Run the calibration logic's self-checking bench and its reset test in Icarus, and print the failed
checks and the outputs unknown after reset:

    make calbench

Run the calibration logic through the OpenROAD flow from scratch in `build/flow`, print its worst setup
and hold slack and its routing violations, and redraw `doc/cal_ctrl_layout.png` (about two minutes on
two cores):

    make flow

Run every sign-off configuration (the macro and the four drawn blocks), then write the datasheet
`doc/datasheet.md` and its plots from those runs, the recorded `make corners` summary in `doc/corners.md`
and the `make yield` summary in `doc/spur_yield.md`:

    make signoff
    make datasheet

`.ci/run` also writes the datasheet after its sign-off runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells with their symbols |
| `netlist/` | SPICE levels above the leaves |
| `benches/` | ngspice decks and their post scripts |
| `measure/` | measurement code (decoding, spectra, zero crossings, trim, linearity, block figures of the model) |
| `rtl/` | calibration logic |
| `flow/` | OpenROAD flow configuration, constraints and slack measurement of the calibration logic |
| `model/` | real-number SystemVerilog model, one block a file, its testbench and runner |
| `layout/` | Magic scripts of the drawn blocks, and the drawing shapes that they share in `layout/lib/` |
| `scripts/` | netlist generator for the regular levels, CPU report, crossed-corner table, offset yield, spur yield, reduced extraction, datasheet, layout pictures, supply-ramp and trim-history decks |
| `signoff/` | sign-off configurations (macro, the four drawn blocks, crossed corners), locked limits and open items |
| `doc/` | datasheet, design review, offset budget, crossed corners, make corners and make yield summaries, supply-ramp calibration, layout pictures and design failure notes |
| `tests/` | tests of the measurement code and the model, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
