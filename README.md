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

Every figure below comes from one run, `signoff run signoff/needle_interp.toml` in `.ci/run` on a clean
clone of commit 334e521 (2026-12-20), and every one is from the schematic: no block is drawn and
extracted yet, and the real-number model is not built yet. The corners are tt (1.8 V, 27 C), ss_cold and
ss_hot (1.62 V, -40 C and 85 C, resistors and capacitors high) and ff_cold and ff_hot (1.98 V, -40 C and
85 C, resistors and capacitors low).

### Whole converter

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| SNDR, 8.125 MHz at -1 dBFS, 40 MS/s (dB) | 45 at tt, 42 at every corner | 49.53 | 45.96 | 43.64 | 49.15 | 48.74 |
| SNDR of an ideal quantizer at the fitted phase (dB) | | 49.51 | 48.77 | 49.51 | 49.18 | 48.56 |
| SFDR (dB) | | 60.0 | 49.9 | 50.7 | 59.4 | 57.9 |
| Half-rate spur at trim codes 16 and 16 (dBc) | | -68.2 | -60.5 | -60.7 | -74.2 | -64.6 |
| Fitted amplitude (LSB, 114.1 at the source) | | 113.8 | 117.6 | 119.4 | 113.4 | 113.0 |
| Power, supply and reference pins (mW) | 8 at tt | 6.01 | 4.25 | 5.10 | 7.06 | 8.60 |
| Samples with a bank not selecting exactly one segment | 0 | 0 | 0 | 0 | 0 | 0 |
| Bubbles in the coarse and fine thermometers | | 0 | 0 | 0 | 0 | 0 |

At 50 MS/s and tt the SNDR is 47.15 dB (stretch row, at least 42 dB), against 48.91 dB for an ideal
quantizer. The slow corners gain 3 to 5 % and show odd harmonics that tt and ff do not, which is why
their SNDR lies 2.8 and 5.9 dB under the ideal quantizer's.

### Calibration, five mismatch seeds at tt

The calibration logic runs as RTL with a full-scale sine at the pins, on the midscale paths of both
fine channels. Offsets are the midscale transitions in LSB, read by the bench's probe to 1/32 LSB.

| Seed | A before | B before | Mismatch before | Trim A | Trim B | A after | B after | Mismatch after (limit 0.35) |
|---|---|---|---|---|---|---|---|---|
| 1 | -0.078 | 0.047 | 0.125 | 16 | 15 | -0.047 | -0.172 | 0.125 |
| 2 | 0.297 | 0.016 | 0.281 | 14 | 15 | -0.141 | -0.203 | 0.063 |
| 3 | -0.047 | 0.297 | 0.344 | 16 | 14 | -0.078 | -0.141 | 0.063 |
| 4 | 0.078 | 0.141 | 0.063 | 15 | 15 | -0.172 | -0.078 | 0.094 |
| 5 | 0.141 | 0.141 | 0.000 | 15 | 15 | -0.078 | -0.078 | 0.000 |

### Blocks

| Row | Limit | Worst | Where | Range over the corners |
|---|---|---|---|---|
| Trim step (LSB) | at most 0.25 | 0.239 | ss_cold | 0.2388 to 0.2390 |
| Trim range, smaller end (LSB) | at least 3.5 | 3.698 | ff_cold | 3.698 to 3.699 |
| Interpolated zero-crossing error (LSB, schematic; the specification asks for the extracted core) | at most 0.25 | 0.097 | ss_hot | 0.093 at ss_cold |
| Bias start-up after a 10 us supply ramp (us) | at most 2 | 0 | every corner | settled before the ramp ends |
| Latch flips in 20 ns of comparator reset | 0 | 0 | every corner | |
| Wrong comparator decisions at plus and minus 1 mV | 0 | 0 | every corner | |
| Mid-rail switch on-resistance, 0.5 to 1.25 V (kohm) | at most 5 | 1.27 | ss_hot | 0.51 to 1.27 |
| Reference line settling to 0.1 LSB (ns) | at most 5 | 3.54 | ss_hot | 1.31 to 3.54 |
| Ladder tap error (LSB) | at most 0.05 | 0.0009 | ff_hot | |
| Preamp gain into its interpolation load | 3 to 4.5 | 3.41 | ss_cold | 3.41 to 3.64 |
| Coarse against fine sampling instant (ns) | at most 0.1 | 0.067 | ss_cold | 0.058 at tt |
| Comparator input noise, estimate from .noise (uV rms) | | 614 | ff_hot | 400 to 614 |

### Simulation cost

CPU minutes of the same run on 8 cores, from ngspice's rusage in each run's log. The whole CI run took
177 CPU minutes and 27 minutes of wall time. A second CI run, of commit 0bd4dd7, gave every figure
above unchanged in 159 CPU minutes and 24 minutes of wall time, so the CPU time of a run varies by about
10 % with the load of the machine.

| Bench | Runs | CPU minutes | Longest run |
|---|---|---|---|
| converter | 5 corners | 100.3 | 26.7 (ff_cold) |
| converter50 | tt | 17.0 | 17.0 |
| cal | 5 seeds at tt | 39.6 | 9.4 |
| trim | 5 corners | 6.1 | 4.0 (ss_cold) |
| switches | 5 corners | 4.9 | 1.1 |
| sampling | tt, ss_cold | 3.8 | 1.9 |
| core | ss_cold, ss_hot | 1.5 | 0.8 |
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
