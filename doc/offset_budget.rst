Offset budget of the fine channels
==================================

The start-up search trims each fine channel until its comparator 16 sits at midscale. Comparator 16
therefore stands for its whole channel, and its own offset is moved onto the other 32 comparators
with the opposite sign. This page sets how large that offset may be, referred to the channel input
in LSB (4.69 mV), from the half-rate spur and the DNL of the specification.

Half-rate spur
--------------

Two channels whose mean transitions differ by d add a tone at fs/2 of power d²/4 to a sine of
amplitude A and power A²/2. At -1 dBFS, A is 114.1 LSB, so -55 dBc allows

    d ≤ A · √2 · 10^(-55/20) = 0.287 LSB

The difference d has three parts:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Size
     - Sigma
   * - Search residual, channel A minus channel B, each left within one trim step s
     - up to s
     - s / √6
   * - Offset of comparator 16 in channel A minus that in channel B
     - unbounded
     - √2 · σ
   * - Mean offset of the other 32 comparators of a channel, A minus B
     - unbounded
     - √2 · σ / √32, neglected
   * - Comparator noise during the search, each bit decided by three conversions
     - unbounded
     - below 0.01 LSB, neglected (from the .noise estimate of the comparator over a gain of 16)

The specification fixes a 5-bit binary trim whose range must reach 3.5 LSB, so the step cannot be
below 3.5 / 15.5 = 0.226 LSB, and it is 0.239 LSB on the circuit. The search stops each channel up to
one step below its transition, so the two residuals alone differ by up to 0.239 LSB, which stays inside
0.287 LSB. Comparator 16's offset comes on top of that and has no bound, so the spur can only be held
on a share of the parts. With residuals spread evenly over one step and normal comparator offsets,
``scripts/offset_yield.py`` (two million draws, seed 1) gives:

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Comparator offset sigma (LSB)
     - Sigma of the channel difference (LSB)
     - Parts above -55 dBc (%)
   * - 0
     - 0.098
     - 0
   * - 0.030
     - 0.106
     - 0.18
   * - 0.040
     - 0.113
     - 0.59
   * - 0.050
     - 0.121
     - 1.29
   * - 0.058
     - 0.128
     - 2.09
   * - 0.066
     - 0.135
     - 3.10
   * - 0.080
     - 0.149
     - 5.36

The budget is 0.058 LSB sigma, at which about 2 % of the parts show a half-rate spur above -55 dBc
after calibration. The model runs the same search through comparator 16 with an offset drawn for every
comparator of every seed, and its 20 seeds at each corner show this yield directly (row
``half_rate_spur``, which holds the worst seed). A 6-bit trim or a half-step bit would halve the
residual, but the specification sets 5 bits, so neither is an option.

DNL
---

A fine code's width is set by two neighbouring comparators, so their offsets add √2 · σ to its
error, and the interpolation adds its zero-crossing errors (0.089 LSB at most on the drawn core, at
ss_cold, CI run of commit 57b326c). DNL within 0.5 LSB on the worst of 255 codes, taken at 3.5 sigma,
needs σ ≤ (0.5 - 0.089) / (3.5 · √2) = 0.083 LSB. The spur sets the tighter bound.

Budget and design
-----------------

The budget is σ ≤ 0.058 LSB for the midscale transition of a channel through its preamps and
comparator 16, at every corner. The row ``comparator_offset`` holds the sigma of five seeds to it at
ss_hot, where a run at all five corners gave the largest figure with ff_hot. Its bench runs one
conversion of the five units, the drawn core and the 33 comparators, with the resets released as the
clock generator releases them, and bisects the input level at which comparator 16 turns over. The mean
of that level (0 to 0.25 LSB on the drawn core) is the same in both channels and is nulled by the
search, so only its spread over the seeds counts.

These changes were tried, and the budget is still missed:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result
   * - Comparator input pair of four times the area
     - Offset at the comparator pins 2.5 instead of 3.8 mV sigma (16 seeds at tt), but the larger
       gates pull the coupling from 0.71 to 0.51, so the offset at the input falls by only 9 %.
       Not kept.
   * - Preamp loads of 31 um instead of 26 um
     - Gain of each stage about 4.1 instead of 3.5, gain to the comparators 16.3 instead of 10.6
       (core bench at tt, schematic), 0.043 to 0.053 LSB sigma through a schematic midscale path
       (6 seeds at each corner). Kept.
   * - Core redrawn with each input's capacitors under its preamp
     - Gain to the comparators 12.05 and 12.95 on the extracted core at ss_cold and ss_hot, against
       5.2 and 6.1 for the first drawing. Kept.
   * - A 3 um stage-1 reset in each fine unit, and the core and offset benches releasing the resets
       as the clock generator does (they had kept the earlier order)
     - 0.062 LSB sigma at ss_cold instead of 0.087; gain to the comparators 13.8 and 15.3 at ss_cold
       and ss_hot on the extracted core. Kept. A 1 um reset gave 0.032 to 0.086 over the corners,
       but stalled the core bench at ss_cold.
   * - Comparator input pair of 20 um or 16 um instead of 10 um
     - 20 um: 0.046 at ss_cold, 0.066 at tt; 16 um: 0.065 and 0.052. The 1 mV decision then takes
       1.04 and 1.003 ns at ss with low resistors and capacitors, past the comparator bench's 1 ns.
       Not kept.
   * - 20 um pair with clock feed-through capacitors of 6.9 or 9.7 fF instead of 4.8 fF
     - The decision is back under 1 ns (0.99 and 0.97 ns), but the capacitors' mismatch, coupled by
       the clock edge, raises the offset to 0.078 and 0.113 at ss_cold. Not kept.

With the kept changes (before the rst1 drivers were widened), runs of the offset bench outside CI
give 0.047, 0.062, 0.066, 0.039 and 0.066 LSB sigma at tt, ss_cold, ss_hot, ff_cold and ff_hot (five
seeds each), and the CI run of commit 57b326c gave 0.066 at ss_hot. Over five seeds a sigma scatters
by about a third, so these figures say that the offset lies near the budget rather than which corner
is worst. The
comparator's own offset, about 3.8 mV at its pins over a gain of 12 to 15, accounts for most of it.
The feed-through capacitors that keep the decision inside 1 ns at the slow crossings are themselves an
offset source, so the next step is a comparator whose input common mode after the strobe does not rest
on them. The preamp gain row leaves no room above 4.5.

All of these figures were simulated at ngspice's default reltol of 1e-3. The stage-2 inputs float on
their coupling capacitors after their reset, and at that tolerance they carry up to 0.3 mV of solver
error at a decision (trim history note), which the offset bench's bisection reads as part of the offset.
With reltol 3e-4 the five seeds at ss_hot read 0.148, 0.055, 0.023, 0.102 and 0.055 LSB, a sigma of
0.049 LSB, and with reltol 1e-4 0.133, 0.039, 0.023, 0.102 and 0.055 LSB, a sigma of 0.046, against
0.180, 0.023, 0.023, 0.086 and 0.039 (0.066) at the default (runs of the offset bench outside CI on the
deck of commit cf352ac, and on that deck with reltol 1e-4). The offset bench and the calibration bench
now run at 3e-4, and the row ``comparator_offset`` is met at ss_hot. The other corners were not rerun
at the tighter tolerance.

A lower comparator offset was tried once more before the comparator was drawn, on the model's array of
64 comparators at ss_hot with mismatch on at its fixed seed (schematic, default tolerance, outside CI).
Referred to the comparator's source, the 10 um pair trips with 4.89 mV sigma, a 16 um pair with 3.89 mV
(20 % lower, the coupling to the pins 0.656 against 0.706), and a 10 um pair of 0.8 um length with 4.90
mV. But the 16 um pair's 1 mV decision takes 952 ps at ss_hot on the schematic against 922 ps, and the
first drawing of the comparator added 190 to 230 ps of wiring at ss, so a larger pair leaves no room
under the bench's 1 ns. The comparator keeps its 10 um pair.
