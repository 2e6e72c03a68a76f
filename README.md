# needle-interp

needle-interp is an 8-bit, 40 MS/s two-step ADC macro for the baseband of a narrowband receiver, built
on the SKY130 process at transistor level. A 4-bit coarse flash picks one of 16 reference windows, and one
of two fine channels resolves the input inside it. The fine channels take alternate samples, so each has two
clock periods for a conversion. Every preamplifier stores its own offset on the capacitors that it drives
while the input is sampled, and the fine thresholds between reference taps come from capacitive
interpolation (5 to 9 to 17 to 33). At power-up a calibration trims the two fine channels to the same
midscale transition, so that no spur sits at half the sample rate.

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

Every figure names the run that made it and whether it comes from the schematic or the model. Nothing is
extracted from a layout yet.

| Row | Limit | Figure | Source |
|---|---|---|---|

## Tools

The project needs these tools on the path: ngspice 45, xschem, Icarus Verilog 13, Python 3 with numpy,
tclsh, and the sign-off command `signoff`, with the SKY130 kit under `$PDK_ROOT`. `signoff run
signoff/needle_interp.toml` judges every row of the specification; only its last line `SIGNOFF PASS` means
signed off. Rows and parts that are not met or not built yet are listed in `signoff/pending` with their
reason.

## Use

Run the whole converter at the typical corner and print its SNDR:

    make typical

Run the project's tests:

    make test

`make corners` repeats the converter at every corner and runs the calibration with mismatch seeds, and
`make cal` runs the start-up calibration on transistors. `make core` and `make datasheet` are not built yet
and say so.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells with their symbols |
| `netlist/` | SPICE levels above the leaves |
| `benches/` | ngspice decks and their post scripts |
| `measure/` | measurement code (decoding, spectra, zero crossings, trim) |
| `rtl/` | calibration logic |
| `scripts/` | netlist generator for the regular levels |
| `signoff/` | sign-off configuration, locked limits and open items |
| `doc/` | design review and design failure notes |
| `tests/` | tests of the measurement code |
