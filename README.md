# needle-interp

needle-interp is an 8-bit, 40 MS/s two-step ADC macro for the baseband of a narrowband receiver, built
on the SKY130 process at transistor level. A 4-bit coarse flash picks one of 16 reference windows, and one
of two fine channels resolves the input inside it. The fine channels take alternate samples, so each has two
clock periods for a conversion. Every preamplifier stores its own offset on the capacitors that it drives
while the input is sampled, and the fine thresholds between reference taps come from capacitive
interpolation (5 to 9 to 17 to 33). At power-up a calibration trims the two fine channels to the same
midscale transition, so that no spur sits at half the sample rate.

One fine channel's preamps and interpolation array (the block `interp_core`) are drawn in Magic by
`layout/interp_core.tcl`. Every simulation of the macro uses that block as extracted from its layout, and
the other blocks from their schematics with estimated wire loads.

![Drawn interpolation core](doc/interp_core_layout.png)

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

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit 83adc39 (2026-12-20), unless a
line says otherwise. The converter and block figures are from the schematics with the interpolation core
extracted from its layout (tagged schematic + extracted core), the drawn core's own rows from the
extracted core alone (extracted), and the rest from the schematics. The real-number model is not built
yet, so no figure comes from it. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 C
and 85 C, resistors and capacitors high) and ff_cold and ff_hot (1.98 V, -40 C and 85 C, resistors and
capacitors low).

### Whole converter (schematic + extracted core)

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| SNDR, 8.125 MHz at -1 dBFS, 40 MS/s (dB) | 45 at tt, 42 at every corner | 48.53 | 47.80 | 48.48 | 47.86 | 47.54 |
| SNDR of an ideal quantizer at the fitted phase (dB) | | 48.30 | 49.51 | 49.24 | 49.10 | 50.25 |
| SFDR (dB) | | 58.1 | 53.7 | 56.9 | 58.3 | 55.0 |
| Half-rate spur at trim codes 16 and 16 (dBc) | | -68.0 | -62.0 | below the noise | -74.0 | -74.1 |
| Fitted amplitude (LSB, 114.1 at the source) | | 111.0 | 111.7 | 111.8 | 110.3 | 112.1 |
| Power, supply and reference pins (mW) | 8 at tt | 6.03 | 4.27 | 5.12 | 7.04 | 8.65 |
| Samples with a bank not selecting exactly one segment | 0 | 0 | 0 | 0 | 0 | 0 |
| Bubbles in the coarse and fine thermometers, fine codes out of the window | | 0 | 0 | 0 | 0 | 0 |

At 50 MS/s and tt the SNDR is 48.60 dB (stretch row, at least 42 dB), against 48.80 dB for an ideal
quantizer, at 6.51 mW. The slow corners no longer gain or distort (design review F1): every corner lies
within 1.7 dB of the ideal quantizer but ff_hot, which lies 2.7 dB under it. The fitted amplitude is 2 to
3 % under the source at every corner, a linear gain of the sampling path.

### Calibration, five mismatch seeds at tt (schematic)

The calibration logic runs as RTL with a full-scale sine (0 dBFS, 8.125 MHz, 50 ohm) at the pins for
the whole search, on the midscale paths of both fine channels. Offsets are the midscale transitions in
LSB, read by the bench's probe to 1/32 LSB before and after the search.

| Seed | A before | B before | Mismatch before | Trim A | Trim B | A after | B after | Mismatch after (limit 0.35) |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.016 | 0.078 | 0.063 | 15 | 15 | -0.234 | -0.109 | 0.125 |
| 2 | 0.141 | -0.047 | 0.188 | 15 | 16 | -0.078 | -0.016 | 0.063 |
| 3 | 0.078 | -0.016 | 0.094 | 15 | 15 | -0.172 | -0.016 | 0.156, not counted |
| 4 | 0.047 | 0.078 | 0.031 | 15 | 15 | -0.203 | -0.172 | 0.031 |
| 5 | -0.016 | -0.047 | 0.031 | 15 | 16 | -0.266 | -0.047 | 0.219 |

Seed 3 fails the bench's own check that the figures before and after agree through the trim codes:
channel B reads -0.016 LSB before, the search moves it one code down, and it still reads -0.016 LSB
after, where -0.255 LSB was expected. The row `offset_mismatch_cal` is therefore on the open-items list
although all five mismatches after calibration lie under 0.35 LSB. On every seed the offsets after
calibration lie 0.02 to 0.27 LSB below zero, so the search sees the channels more positive than the
probe does. The part of the internal input difference that follows the sine at the pins is 0.15 to
0.52 uV. A seed takes 9.0 to 10.0 CPU minutes in this run, against the bench's 15.

### Drawn interpolation core (extracted)

| Figure | Limit | ss_cold | ss_hot |
|---|---|---|---|
| Interpolated zero-crossing error (LSB) | at most 0.25 | 0.180 | 0.190 |
| Gain to the comparators, extracted | | 11.67 | 12.52 |
| Gain to the comparators, schematic with wire estimates (a run outside CI, with the earlier comparator) | | 15.84 | 16.44 |
| Magic DRC and KLayout DRC errors | 0 | 0 | |
| LVS | match | match (515 devices, 83 ports) | |
| Area (um2) | | 107,270 | |

### Comparator offset (schematic + extracted core)

| Figure | Budget | ss_cold |
|---|---|---|
| Sigma over 5 seeds of the midscale transition through the drawn core and comparator 16 (LSB) | 0.058 | 0.087 |

The budget and the three changes tried are in the offset budget of the fine channels (`doc/`). The row
is on the open-items list.

### Blocks

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Trim step (LSB) | at most 0.25 | 0.2390 | 0.2390 | 0.2388 | 0.2388 | 0.2389 |
| Trim range, smaller end (LSB) | at least 3.5 | 3.699 | 3.699 | 3.698 | 3.697 | 3.698 |
| Bias start-up after a 10 us supply ramp (us) | at most 2 | 0 | 0 | 0 | 0 | 0 |
| Latch flips in 20 ns of comparator reset | 0 | 0 | 0 | 0 | 0 | 0 |
| Wrong comparator decisions at plus and minus 1 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 mV decision time (ps) | | 661 | 919 | 922 | 504 | 581 |
| Kickback at the pins, single-ended and differential (mV) | | 337, 3.4 | 305, 2.1 | 334, 1.8 | 317, 6.3 | 351, 5.1 |
| Conversion history, after -100 against +100 LSB (LSB) | at most 0.5 | 0.026 | 0.166 | 0.508 | | |
| Mid-rail switch on-resistance, 0.5 to 1.25 V (kohm) | at most 5 | 0.82 | 0.99 | 1.27 | 0.51 | 0.76 |
| Reference line settling to 0.1 LSB (ns) | at most 5 | 2.16 | 2.76 | 3.48 | 1.30 | 1.65 |
| Ladder tap error (LSB) | at most 0.05 | 0.00001 | 0.00001 | 0.00007 | 0.00001 | 0.0009 |
| Preamp gain into its interpolation load | 3 to 4.5 | 4.14 | 3.98 | 4.05 | 4.26 | 4.15 |
| Coarse against fine sampling instant (ns) | at most 0.1 | 0.062 | 0.060 | | | |
| Comparator input noise, estimate from .noise (uV rms) | | 550 | 437 | 612 | 426 | 644 |

The crossed corners (slow transistors at -40 C and 1.98 V, fast ones at 85 C and 1.62 V, and the
passives opposite to the transistors) are in `doc/crossed_corners.md`, from a run of `make crossed` on the
sources of commit cdfc0c1 before the switch bench's shunt was added. Every block row holds there but the
coarse against fine sampling instant, 0.117 and 0.149 ns at two crossings, which is on the open-items
list.

### Simulation cost

CPU minutes of the same run on 8 cores, from ngspice's rusage in each run's log, which leaves out the
loading of the kit's models (7 to 12 s a run). The whole CI run took 266 CPU minutes and 42 minutes of
wall time, over the 200 CPU minutes and well over the 30 minutes that CI aims at; this is on the
open-items list. The converter corners alone took 152 CPU minutes, against 100 in the run of commit
334e521 before the core was drawn and the resets were held longer.

| Bench | Runs | CPU minutes | Longest run |
|---|---|---|---|
| converter | 5 corners | 151.7 | 39.1 (ff_cold) |
| cal | 5 seeds at tt | 47.7 | 10.0 |
| converter50 | tt | 26.4 | 26.4 |
| trim | 5 corners | 9.6 | 6.6 (ss_cold) |
| switches | 5 corners | 6.9 | 1.6 (ff_cold) |
| history | tt, ss_cold, ss_hot | 6.7 | 2.3 (ss_cold) |
| comparator_offset | 5 seeds at ss_cold | 5.9 | 1.2 |
| sampling | tt, ss_cold | 4.6 | 2.4 (ss_cold) |
| core, in the macro's run and in the drawn core's run | ss_cold, ss_hot, twice | 4.1 | 1.2 |
| comparator, comparator_noise, preamp, ladder, bias | 5 corners each | 0.3 | |

## Tools

The project needs these tools on the path: ngspice 45, xschem, Magic, netgen, KLayout, Icarus Verilog 13,
Python 3 with numpy, tclsh, and the sign-off command `signoff`, with the SKY130 kit under `$PDK_ROOT`. `signoff run
signoff/needle_interp.toml` judges every row of the specification, and `signoff run signoff/interp_core.toml`
the drawn core (DRC, LVS, extraction and its bench on the extracted netlist). Only the last line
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

`make corners` runs the converter at every corner and the calibration on twenty fixed mismatch seeds,
and writes every table and the end of every log to `build/signoff/corners.md`, failures too; it takes
about 200 CPU minutes and was not run whole for the results above. `make crossed` runs the block
benches once at the crossed corners and writes `doc/crossed_corners.md`. `make cal` runs the start-up
calibration on transistors and then fails with a message, because its part on the real-number model
is not built yet, and `make datasheet` is not built yet and says so.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells with their symbols |
| `netlist/` | SPICE levels above the leaves |
| `benches/` | ngspice decks and their post scripts |
| `measure/` | measurement code (decoding, spectra, zero crossings, trim) |
| `rtl/` | calibration logic |
| `layout/` | Magic script of the drawn interpolation core, and its picture |
| `scripts/` | netlist generator for the regular levels, CPU report, crossed-corner table |
| `signoff/` | sign-off configurations (macro, drawn core, crossed corners), locked limits and open items |
| `doc/` | design review, offset budget, crossed corners and design failure notes |
| `tests/` | tests of the measurement code, and the planted faults in `tests/faults/` |
