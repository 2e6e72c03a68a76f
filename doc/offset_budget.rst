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

Every seed of the model must hold the spur, so d is held to three sigma: σ_d ≤ 0.096 LSB. With the
5-bit trim, s is 0.239 LSB and the search residual alone has a sigma of 0.098 LSB, which uses up
the whole budget whatever the comparator does. A search that leaves half a step (s = 0.12 LSB)
leaves a sigma of 0.049 LSB, and then

    σ ≤ √(0.096² - 0.049²) / √2 = 0.058 LSB

DNL
---

A fine code's width is set by two neighbouring comparators, so their offsets add √2 · σ to its
error, and the interpolation adds its zero-crossing errors (0.199 LSB at most on the drawn core at
ss_hot). DNL within 0.5 LSB on the worst of 255 codes, taken at 3.5 sigma, needs
σ ≤ (0.5 - 0.199) / (3.5 · √2) = 0.061 LSB. The spur sets the tighter bound.

Budget and design
-----------------

The budget is σ ≤ 0.058 LSB for the midscale transition of a channel through its preamps and
comparator 16, at every corner. The row ``comparator_offset`` holds the sigma of five seeds to it at
ss_cold, where the gain to the comparators of the drawn core is lowest. Its bench runs one conversion of
the five units, the drawn core and the 33 comparators, and bisects the input level at which
comparator 16 turns over. The mean of that level (0.2 to 0.3 LSB on the drawn core) is the same in
both channels and is nulled by the search, so only its spread over the seeds counts.

Three changes were tried, and the budget is still missed:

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
       (6 seeds at each corner). The largest zero-crossing error grew from 0.097 to 0.136 LSB
       (schematic, ss_hot). Kept.
   * - Core redrawn with each input's capacitors under its preamp
     - Gain to the comparators 12.05 and 12.95 on the extracted core at ss_cold and ss_hot, against
       5.2 and 6.1 for the first drawing. Kept.

Through the drawn core the offset is 0.087 LSB sigma at ss_cold (row ``comparator_offset``, five
seeds, CI run of commit 83adc39) and 0.074 at ss_hot (the same bench in a run outside CI). The preamp gain row leaves no room above 4.5 (4.49 at ff,
1.98 V, -40 C with high resistors), so more gain has to come from less wiring on the preamp inputs
or from larger coupling capacitors, both in the drawn core.

The half-step search that the budget assumes is not built either: the trim still has 5 bits and a
step of up to 0.239 LSB. Both stay on the open-items list with their figures.
