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
d5dadb5 (2026-12-21, 57 minutes of wall time on 8 cores). The converter and block figures are from the
schematics with the interpolation core extracted from its layout (tagged schematic + extracted core),
each drawn block's own rows from that block extracted alone (extracted), and the rest from the
schematics. The real-number model's figures are tagged model; its parameters come from block decks that
the same bench runs. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 C and 85 C,
resistors and capacitors high) and ff_cold and ff_hot (1.98 V, -40 C and 85 C, resistors and capacitors
low).

In that run every configuration ended SIGNOFF PASS: needle_interp with 28 of 28 rows met, and the four
drawn blocks (interp_core, trim_array, comparator and bootstrap_switch).

The datasheet `doc/datasheet.md` (`make datasheet`) gathers every figure of the sign-off runs at every
corner, tagged model, schematic, schematic + extracted core, extracted or logic, with the `make corners`
run, the `make yield` summary, the noise estimates and the curves.

### Whole converter (schematic + extracted core)

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| SNDR, 8.125 MHz at -1 dBFS, 40 MS/s (dB) | 45 at tt, 42 at every corner | 48.59 | 48.10 | 48.87 | 48.08 | 47.77 |
| SNDR of an ideal quantizer at the fitted phase (dB) | | 48.89 | 49.38 | 48.89 | 48.99 | 49.00 |
| SFDR (dB) | | 54.7 | 57.9 | 56.7 | 57.0 | 56.5 |
| fs/2 bin of the 64-sample record at trim codes 16 and 16, not the spur (dBc) | | -64.5 | -74.1 | none | none | -62.1 |
| Fitted amplitude (LSB, 114.1 at the source) | | 110.7 | 111.4 | 111.0 | 110.2 | 112.1 |
| Power, supply and reference pins (mW) | 8 at tt | 6.07 | 4.33 | 5.15 | 7.07 | 8.70 |
| Samples with a bank not selecting exactly one segment | 0 | 0 | 0 | 0 | 0 | 0 |
| Bubbles in the coarse and fine thermometers, fine codes out of the window | | 0 | 0 | 0 | 0 | 0 |

At 50 MS/s and tt the SNDR is 48.57 dB (stretch row, at least 42 dB), against 48.89 dB for an ideal
quantizer, at 6.56 mW. Every corner lies within 1.5 dB of the ideal quantizer (design review F1). The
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
| 1 | 0.016 | 0.141 | 0.125 | 15 | 15 | -0.203 | -0.047 | 0.156 | 0.052 | 15.6 |
| 2 | 0.109 | 0.047 | 0.062 | 15 | 16 | -0.109 | 0.047 | 0.156 | 0.020 | 15.0 |
| 3 | 0.047 | 0.172 | 0.125 | 15 | 15 | -0.172 | -0.078 | 0.094 | 0.020 | 16.2 |
| 4 | 0.141 | -0.078 | 0.219 | 15 | 16 | -0.078 | -0.047 | 0.031 | 0.031 | 16.9 |
| 5 | 0.109 | 0.078 | 0.031 | 15 | 15 | -0.141 | -0.172 | 0.031 | 0.011 | 16.8 |

The bench runs at reltol 3e-4. At ngspice's default of 1e-3 the floating stage-2 inputs carried up to
0.3 mV of solver error at a decision, so a probe reading could move by a few steps: seed 5 read channel
A at -0.078 LSB before the search and stopped at code 16, where at 3e-4 it reads +0.078 and stops at 15,
and seed 16 of a 20-seed run failed the check by 0.136 LSB (design review G3, `doc/trim_history.md`).
The twenty seeds of `make corners` at the new tolerance are in `doc/corners_cal.md`. A seed took 15.0 to
16.9 minutes of analysis, against the bench's time-out of 30 minutes (7.0 to 10.1 in the CI run of commit
38348b5, simulation cost below).

### Drawn blocks (extracted)

Each block's own configuration runs Magic and KLayout DRC, netgen LVS, a capacitance-only extraction
and its bench on the extracted netlist at every corner it names. The figures come from the same CI run
of commit d5dadb5.

| Block | Area (um2) | Wiring (fF) | DRC errors, Magic and KLayout | LVS | Verdict |
|---|---|---|---|---|---|
| `interp_core` (one fine channel's preamps and interpolation array) | 107,273 | 3,122 | 0, 0 | match | SIGNOFF PASS |
| `trim_slice` (Cs and the five trim bits of both sides, 14 by 8 units a side) | 2,994 | | 0, 0 | match | SIGNOFF PASS |
| `trim_plates` (plate switches of the five bits) | 1,978 | | 0, 0 | match | (with trim_slice) |
| `comparator` | 325 | 59.9 | 0, 0 | match | SIGNOFF PASS |
| `bootstrap_switch` | 491 | 38.0 | 0, 0 | match | SIGNOFF PASS |

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Interpolated zero-crossing error (LSB) | at most 0.25 | | 0.088 | 0.084 | | |
| Gain to the comparators | | | 13.55 | 15.09 | | |
| Trim step (LSB) | at most 0.25 | 0.2492 | 0.2392 | 0.2390 | 0.2390 | 0.2389 |
| Trim range, smaller end (LSB) | at least 3.5 | 3.686 | 3.689 | 3.689 | 3.681 | 3.682 |
| Wrong comparator decisions at plus and minus 1 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 mV decision time (ps) | | 684 | 972 | 978 | 523 | 585 |
| Kickback at the pins (mV) | | 307 | 269 | 312 | 273 | 330 |
| Sampling switch on-resistance, 0.5 to 1.3 V (kohm) | at most 5 | 0.331 | 0.379 | 0.519 | 0.191 | 0.350 |
| Boosted gate over the supply while on (V) | at most 0.1 | -0.283 | -0.192 | -0.214 | -0.359 | -0.411 |
| Gate over the supply while off (V) | at most 0.1 | 0.086 | 0.086 | 0.081 | 0.093 | 0.074 |
| Hold feed-through at full scale (LSB) | at most 0.5 | 0.158 | 0.149 | 0.148 | 0.170 | 0.168 |

The core bench runs at reltol 3e-4 (design review H5) and the fine unit's Cs sits in the trim slice's
schematic, so the core's figures moved from 0.089 and 0.076 LSB and gains of 13.81 and 15.29 (CI run of
commit 38348b5). The trim step at tt comes from one code: code 9 reads 0.011 LSB off the mirror of code
22, so its step reads 0.2492 LSB and the next 0.2264, where every other step lies between 0.236 and
0.239 LSB, as at the other corners; that reading was not traced. The comparator's latch PMOS is 0.40 um
long, and its own bench reads a bench offset of -0.07 to +0.17 mV on the drawn cell (a run of
`signoff run signoff/comparator.toml` outside CI).

The macro simulates the trim array, the comparator and the sampling switch from their schematics. With
the trim array extracted in the macro, the model's half-rate spur read -54.96 dBc at ff_hot on seed 16,
which sits on a trim code boundary at every corner. With the drawn comparator extracted it read -54.98,
-54.74 and -54.93 dBc at tt, ss_cold and ss_hot, again on seed 16 (runs outside CI at commit dcdaf5a). The
model's array of 64 comparators read 3.99 mV sigma at tt with the drawn comparator against 2.77 mV with
its schematic at the bench's fixed seed, but the schematic alone reads 3.63 and 3.42 mV at seeds 2 and 4,
so one seed does not show how much of that the drawing adds. With the switch extracted (and the trim
array on its schematic), the calibration bench took the same iterations as on the schematic, but the
model bench's core deck took 616 CPU s at ss_hot against 114 s and ran past its 15 minutes at ff_cold
and ff_hot (failure notes, open-items list). A converter run of 8.5 periods at tt took 171.7 s of
analysis with the trim array extracted against 172.4 s on its schematic, 258.3 against 254.9 s (+1.4 %)
with the switch extracted as well (two runs side by side under load at commit 0b9eada), and 194.2
against 180.2 s (+7.8 %, but +12.9 % of CPU time in all) with all three new blocks extracted.

### Comparator offset (schematic + extracted core)

| Figure | Budget | ss_hot |
|---|---|---|
| Sigma over 5 seeds of the midscale transition through the drawn core and comparator 16 (LSB) | 0.058 | 0.051 |

The seeds read 0.148, 0.039, 0.023, 0.102 and 0.055 LSB. The bench runs at reltol 3e-4 (with the 0.5 um
latch PMOS of the earlier sources 0.049, and 0.046 at 1e-4 in a run outside CI). At ngspice's default reltol of 1e-3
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
| Half-rate spur after calibration, worst of 20 seeds (dBc) | at most -55 | -55.53 | -55.24 | -55.42 | -55.47 | -55.49 |
| Its seed, and its trim codes A and B | | 16, 15, 14 | 16, 15, 14 | 16, 15, 14 | 16, 15, 14 | 16, 15, 14 |
| Seeds above -55 dBc | | 0 | 0 | 0 | 0 | 0 |
| Interleaving image of the 8 MHz sine, worst seed (dBc) | | -61.05 | -52.22 | -54.54 | -63.62 | -50.31 |
| DNL, worst seed (LSB) | at most 0.5 | 0.219 | 0.250 | 0.249 | 0.250 | 0.250 |
| Missing codes | 0 | 0 | 0 | 0 | 0 | 0 |
| INL, worst seed (LSB) | | 0.184 | 0.219 | 0.219 | 0.247 | 0.219 |
| SFDR near Nyquist, worst seed (dBc) | 60, stretch | 55.25 | 52.15 | 54.46 | 55.39 | 50.23 |
| SNDR of the 64-sample record (dB) | 45 at tt, stretch | 49.21 | 49.25 | 48.85 | 49.02 | 49.21 |
| SNDR of the 4096-sample sine, no mismatch (dB) | | 48.83 | 48.84 | 48.81 | 48.83 | 48.77 |
| Transistor part of the bench (CPU s) | budget 360 | 325 | 277 | 289 | 389 | 299 |

`make cal` prints both calibrations at tt. On the model, 20 seeds end at trim codes 14 to 15 with
residuals of -0.28 to +0.02 LSB; on transistors, five seeds end at codes 15 and 16 (table above). The
model's midscale offset before calibration is about +0.21 LSB at code 16 without mismatch, against
+0.08 LSB on the calibration bench without mismatch (review of commit bcfe71c), because its core deck
drives the bottom plates straight and leaves out the sampling switches' charge. That part is the same
in both channels, so it moves the codes that the search finds but not the half-rate spur.

The DNL comes from a ramp with 32 samples a code, so it is resolved to 1/32 LSB. The worst spur is seed
16 at every corner, which sits on a trim code boundary. The model's SNDR on the 64-sample record lies
0.62 dB above the transistors' 48.59 dB at tt in the same run, inside the 1.5 dB of the agreement goal
(model_agreement_db). The image tone comes from the channel gain and skew that the model draws for each
seed (design review H2); at ss_cold and ff_hot the largest spur near Nyquist is the image of the
19.99 MHz tone, elsewhere the half-rate tone, so the stretch row sfdr_nyquist is missed (open-items
list). The transistor part took 389 CPU s at ff_cold, over the bench's own budget of 360 s; the core
deck (134 s there) and the comparator array (84 s) take the most.

Parameters that the bench measured (the array of 64 comparators at one fixed seed with mismatch on;
noise figures are estimates from `.noise` and from kT/C):

| Parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Largest zero-crossing error, extracted core (LSB) | 0.096 | 0.088 | 0.084 | 0.121 | 0.120 |
| Zero crossing of comparator 16, extracted core (LSB) | 0.083 | 0.063 | 0.070 | 0.085 | 0.115 |
| Gain to the comparators, extracted core | 14.36 | 13.55 | 15.09 | 12.45 | 11.85 |
| Comparator offset sigma at its pins (mV), at the channel input (LSB) | 2.77, 0.041 | 3.15, 0.050 | 3.45, 0.049 | 2.31, 0.040 | 2.45, 0.044 |
| Channel skew sigma (ps), channel gain sigma (%) | 1.6, 0.05 | 9.1, 0.14 | 5.1, 0.11 | 1.2, 0.04 | 3.1, 0.18 |
| Comparator noise, estimate (uV rms) | 559 | 443 | 620 | 432 | 653 |
| Sampling noise kT/C, estimate (uV rms) | 216 | 167 | 207 | 220 | 273 |
| Largest coarse threshold error (LSB, overlap 8) | 2.18 | 1.02 | 1.41 | 1.47 | 3.61 |
| Largest trim step (LSB) | 0.2393 | 0.2391 | 0.2393 | 0.2388 | 0.2391 |
| Sampling instant after the clock's rise (ns) | 12.872 | 13.162 | 13.000 | 12.771 | 12.699 |

The comparator alone gives 0.049 LSB sigma at ss_hot over 64 comparators, against 0.051 LSB over the
five seeds of the row comparator_offset, which runs the whole midscale path. Five seeds scatter a sigma
by a factor of 0.35 to 1.67, so the two agree. One array of 64 scatters too: at tt the schematic array
reads 2.77 mV at the bench's seed and 3.63 and 3.42 mV at seeds 2 and 4 (runs outside CI at commit
dcdaf5a), and earlier runs at ss_hot gave 0.063 and 0.057 LSB at seeds 2 and 3. The model draws every comparator from this sigma and leaves out the preamps' own
residual mismatch, which the auto-zero stores.

### Spur yield (model)

The half-rate spur after calibration is a yield on the 5-bit trim. `make yield` ran the model on 1,000
fixed seeds at every corner with the parameters that the model bench measured there (commit d5dadb5,
46 minutes of wall time on five cores beside a CI run, 160 CPU minutes, of them 125 in the model). The
interval is the exact 95 % binomial interval. CI keeps the specification's 20 seeds.

| Corner | Seeds | Above -55 dBc | Share | 95 % interval | Worst spur (dBc) | Its seed, trim A, B | Worst DNL (LSB), seed | Worst image tone (dBc), seed |
|---|---|---|---|---|---|---|---|---|
| tt | 1000 | 1 | 0.10 % | 0.003 to 0.556 % | -54.98 | 502, 14, 15 | 0.281, 123 | -57.43, 363 |
| ss_cold | 1000 | 2 | 0.20 % | 0.024 to 0.721 % | -54.54 | 702, 14, 15 | 0.282, 123 | -49.63, 762 |
| ss_hot | 1000 | 2 | 0.20 % | 0.024 to 0.721 % | -54.42 | 502, 14, 15 | 0.313, 123 | -51.75, 363 |
| ff_cold | 1000 | 1 | 0.10 % | 0.003 to 0.556 % | -54.92 | 702, 14, 15 | 0.251, 285 | -60.84, 363 |
| ff_hot | 1000 | 0 | 0.00 % | 0.000 to 0.368 % | -55.17 | 409, 14, 15 | 0.344, 870 | -47.40, 762 |

The worst seed at every corner ends with the two channels one trim code apart (14 and 15). The image tone is the interleaving image of the 8 MHz sine, from the
channel gain and skew that the model draws for each seed (design review H2). The summary that `make
yield` wrote at commit 0b9eada, with the sampling switch and the trim array extracted, had one seed of
1,000 above -55 dBc at every corner but ff_hot.

### Blocks

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Trim step (LSB) | at most 0.25 | 0.2392 | 0.2398 | 0.2388 | 0.2388 | 0.2392 |
| Trim range, smaller end (LSB) | at least 3.5 | 3.698 | 3.698 | 3.699 | 3.698 | 3.698 |
| Bias start-up after a 10 us supply ramp (us) | at most 2 | 0 | 0 | 0 | 0 | 0 |
| Latch flips in 20 ns of comparator reset | 0 | 0 | 0 | 0 | 0 | 0 |
| Wrong comparator decisions at plus and minus 1 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 mV decision time (ps) | | 594 | 802 | 811 | 467 | 529 |
| Kickback at the pins, single-ended and differential (mV) | | 334, 4.1 | 300, 2.4 | 343, 2.2 | 305, 6.3 | 355, 6.1 |
| Conversion history, after -100 against +100 LSB (LSB) | at most 0.5 | 0.007 | 0.027 | 0.090 | | |
| Mid-rail switch on-resistance, 0.5 to 1.25 V (kohm) | at most 5 | 0.82 | 0.99 | 1.27 | 0.51 | 0.76 |
| Reference line settling to 0.1 LSB (ns) | at most 5 | 2.16 | 2.76 | 3.48 | 1.30 | 1.65 |
| Ladder tap error (LSB) | at most 0.05 | 0.00001 | 0.00001 | 0.00007 | 0.00001 | 0.0009 |
| Preamp gain into its interpolation load | 3 to 4.5 | 4.14 | 3.98 | 4.05 | 4.26 | 4.15 |
| Preamp common-mode settling to 1 % of a current step (ns) | at most 5 | 3.84 | 3.98 | 4.52 | 2.74 | 3.06 |
| Its decay ratio after the first overshoot | at most 0.3 | 0.136 | 0.149 | 0.142 | 0.132 | 0.119 |
| Coarse against fine sampling instant (ns) | at most 0.1 | 0.019 | 0.075 | | | |
| Comparator input noise, estimate from .noise (uV rms) | | 560 | 443 | 621 | 432 | 654 |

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
where runs shared cores. The whole CI run took 362.7 CPU minutes (360.0 user and 2.7 system, the
children of `.ci/run`, read from the two lines of `times` that it printed, because its summary line of
that run read 0.0, a fault of the script since mended) and 57 minutes of wall time. The clean-clone CI
run of commit b399d32, with the mended line, printed 357.8 CPU minutes (71 minutes of wall time beside a
`make yield` run). That is far over
the 200 CPU minutes that keep a run on two cores inside the 120-minute stop, and over the 216.0 CPU
minutes and 33 minutes of the CI run of commit 38348b5, where the benches took about 195 minutes of
analysis against 319.6 here; the budget stays on the open-items list with the figures. The flow and the
logic bench, the planted faults, the build and the tests, the loading of the models and the Icarus runs
make up the rest beside the table's total.

| Bench | Runs | Minutes of analysis | Longest run |
|---|---|---|---|
| converter | 5 corners | 148.5 | 40.4 (ff_cold) |
| cal | 5 seeds at tt | 80.6 | 16.9 (seed 4) |
| model, its block decks (the Icarus part adds about 0.5 a corner) | 5 corners | 30.2 | 7.6 (ff_cold) |
| converter50 | tt | 25.3 | 25.3 |
| comparator_offset | 5 seeds at ss_hot | 10.9 | 2.3 (seed 3) |
| switches | 5 corners | 7.0 | 1.6 (ff_cold) |
| history | tt, ss_cold, ss_hot | 6.0 | 2.0 (tt) |
| core, in the macro's run and in the drawn core's run | ss_cold, ss_hot, twice | 7.6 | 2.3 (ss_hot) |
| trim, in the macro's run and in the trim array's run | 5 corners, twice | 5.7 | 0.8 (ff_cold) |
| sampling | tt, ss_cold | 4.4 | 2.3 (ss_cold) |
| bootstrap, the sampling switch's own bench | 5 corners | 0.9 | 0.2 (ff_hot) |
| comparator (twice), comparator_noise, preamp, preamp_noise, ladder, bias | 5 corners each | 0.4 | |

The flow took 260 CPU s on two cores and the logic bench about 8 CPU seconds (their logs in the run
folders of calflow and calbench).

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
and trim codes, the worst DNL and the worst image tone to `doc/spur_yield.md` (about 160 CPU minutes on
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
