TDC counted tap resolving after the sample
==========================================

The first ss_hot run of the present window path read position 883 for the last window of the rising
sweep, 13 stages short of zero where about 15 were expected, and the park run's first level read
13.37 LSB. In both windows s0 parked about 15 mV above the tap's rising threshold (446 mV at
ss_hot). The tap then took about 350 ps to switch, and the six-stage ripple of the counter was still
under way at the sample. The counter read 0 with s0 already counted.

The delay is the tap's own. Its input stage is weak so near the threshold, and the positive feedback
takes hold slowly. A step of the input at ss_hot gave these delays to the tap's output:

.. list-table::
   :header-rows: 1

   * - Input step to
     - 450 mV
     - 460 mV
     - 470 mV
     - 500 mV
     - 550 mV
   * - Present tap (1-fin stacks and feedback, 2-fin output)
     - 423 ps
     - 303 ps
     - 226 ps
     - 114 ps
     - 63 ps
   * - Every device 2 fins
     - 268 ps
     - 200 ps
     - 155 ps
     - 81 ps
     - 45 ps

No sizing removes the delay, since a node can park arbitrarily close to the threshold. The
earlier runs sampled 0.75 ns (sweep) and 1 ns (park) after REF's rise, to save time, where the logic
samples 2 ns after it. Every run now samples 2 ns after REF's rise, as the logic does, and the runs
with short periods use 2.6 ns, which leaves 0.6 ns to reset after the sample. The same ss_hot corner
then read clean unit steps across both counted edges.

A tap that switches after the sample and before the next window is harmless. The reading is one
stage short with count and state in agreement, and the next reading includes the late count. Only
a sample during the ripple gives a whole ring cycle of error, and it needs a parked level within a
few millivolts of the threshold at ss_hot.
