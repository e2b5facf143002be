Phase path: tails on the DCO's enable
=====================================

Fault
-----

The phase buffers' tail switches and those of the three dummy loads were driven from ph_en. With
ph_en low their input pairs carried no current, each ring node saw less gate capacitance, and the
ring ran about 1.5 % (tt), 1.7 % (ss_hot) and 2.0 % (ff_cold) faster than with the phases running.
Band search, the DCO gain measurement and the relock's drift reading all run with ph_en low, so
each of them measured a ring that the loop never locks.

The divider clock buffer's tails were switched from dco_en by their own 2-fin ``enable_inverter``,
which drove 40 fins of switch gate. Its tail nodes rose by about 0.6 V within 10 to 20 ps, and in
a wake-up run at ff_cold one accepted step carried 0.27 V of it.

Change
------

Every tail switch of the phase path (both pairs of the nine buffers and the three dummy loads)
now follows dco_en through one ``enable_inverter``, and the inverter that made the switch signal
from ph_en is gone. ph_en acts only on the gate that drives PH, through the two synchronising
flip-flops and each buffer's latch, which takes the enable only while its own phase is low. The
input pairs are therefore biased whenever the ring runs, and the ring's load is the same whether
the phases run or not.

The two synchronising flip-flops were reset by ph_en, so en fell at an arbitrary point of the
ring's cycle whenever ph_en fell. In a run at ss_hot the latch of PH0 was closing as en fell, and
PH0's last pulse was cut to 83 % of a steady one. The flops are now reset only while dco_en is
low, and ph_en is clocked through both of them on either edge, so en rises and falls two divider
clock cycles after ph_en at a fixed point of the ring's cycle. Nothing resets them while dco_en is
high, so a deck that starts from an operating point with the DCO running sets s1 and en by
``.ic`` to the state of ph_en, as the mismatch deck does. The IP itself always starts the DCO from
dco_en low, where the flops are reset.

The 2-fin inverter now drives 408 fins of switch gate, and that load sets a slow enable edge. At
ff_cold the switch gates fall in about 200 ps (10 to 90 %), and the tails rise in 70 to 115 ps.
No resistor was needed to slow the edge further.

Runs
----

``python3 -m benches.phases gate --corner CORNER`` runs the DCO with its phase path, 32 lane
inputs and one lane input on divclk (deck ``benches/phase_gate.sp``) at the band nearest 4 GHz of
the wake-up bench and FINE 256, twice. In the first run ph_en stays low. In the second, ph_en
rises at 1.0 ns, falls again at 3.65 ns with the ring running, and dco_en falls at 4.75 ns. Both
runs start from the held ring's operating point (with uic at ff_cold, where that point does not
converge), with trap, chgtol 1e-16 and a 1 ps step cap. The frequency is fitted to the r0p − r0n
crossings from 2.0 to 3.6 ns in both runs, and the power is the whole DCO's supply over the same
window. The tuning bench's 5 ps cap read both frequencies about 0.12 % low at tt, the present
path's shift 0.005 % apart and the previous path's 0.09 % apart (1.53 against 1.44 %), at the
same cost, so the bench keeps 1 ps.

=======  ====  ===========  ============  ===========  ==========  ===========  ==========
Corner   Band  Held (GHz)   Running       Shift (%)    Held (mW)   Running      First pulse
                            (GHz)                                  (mW)         (least)
=======  ====  ===========  ============  ===========  ==========  ===========  ==========
tt       11    3.9832       3.9832        −0.0000      2.101       2.232        0.932
ss_hot   5     3.9324       3.9324        −0.0000      1.571       1.698        0.931
ff_cold  20    4.0470       4.0470        −0.0003      2.843       2.980        0.993
=======  ====  ===========  ============  ===========  ==========  ===========  ==========

The fault patch that puts the tails back on ph_en (``tests/faults/phases_tails_on_ph_en.patch``)
reads 4.0407 against 3.9832 GHz at tt, a shift of 1.44 %, and the bench fails. With the 5 ps cap
the previous path read 1.53 % at tt and 1.55 % at ss_hot. Its held run at ff_cold stopped at
0.5 ns on "timestep too small" at bias_en and was not repeated.

The first pulse column is the narrowest first PH pulse after the release against a steady pulse,
over all eight phases. For PH0 it is 1.000 at tt, 0.979 at ss_hot and 1.000 at ff_cold. The
highest PH level with ph_en low is 21 mV at tt, 16 mV at ss_hot and 26 mV at ff_cold, apart from
the first 0.5 ns of the uic start at ff_cold (96 mV). The bench took 3.5, 2.5 and 3.4 CPU-minutes
at tt, ss_hot and ff_cold, one run at a time, on a loaded machine.

Power
-----

With the phases running the circuit is the one it was, and the DCO draws 2.232 mW at tt in both
versions. With ph_en low it now draws 2.101 mW against 0.792 mW before, so band search and the
other runs with the phases held cost about 1.3 mW more at tt. The buffers' first inverter, second
inverter and latch clocks keep switching, and only the gate and the lane inputs stop.

Stop and standby
----------------

With ph_en falling while the ring runs, as it does when the sequencer restarts a search or an
acquisition, every phase ends with a whole pulse (the last at least 0.998, 0.987 and 1.000 of a
steady one at tt, ss_hot and ff_cold) and stays low, also after dco_en falls 1.1 ns later. The
previous path left PH0, PH1 and PH7 high in the same run at tt, because its tails switched off at
once, the first inverter's input then sat at vss, and each latch kept the enable it last held.

The sequencer drops ph_en and dco_en on the same REF edge when it enters standby. A run of that
order at tt (both falling at 3.65 ns) left PH5 to PH7 high. Before the flops' reset moved to
dco_en, the same order left four phases high at every corner. A phase whose pulse began in the
ring's last cycle stays high, because its latch opens only while the phase is low and the ring
stops first. Every pulse is whole and no runt leaves, and the next wake ends the high phases with
a clean falling edge at each buffer's first low phase, but PH does not rest low in standby.
Dropping ph_en at least one REF period before dco_en on standby entry gives the clean stop shown
above.

Enable edge of the divider clock buffer
---------------------------------------

A copy of the wake-up deck with the tail nodes also written, run at ff_cold, gave the divider
clock buffer's tails these edges on dco_en.

================  ==================  ==================
Node              Previous path       Tails on dco_en
================  ==================  ==================
tr, 10 to 90 %    18 ps               115 ps
ts2, 10 to 90 %   10 ps               70 ps
largest step, tr  0.21 V in 2.5 ps    0.07 V in 5 ps
largest step, ts2 0.27 V in 2.5 ps    0.10 V in 5 ps
wake time         0.946 ns            0.908 ns
================  ==================  ==================

The wake-up bench itself read 1.409, 1.918 and 0.908 ns at tt, ss_hot and ff_cold with the tails
on dco_en. Those runs came before the flops' reset moved, which does not matter there, because
ph_en stays low and en stays low in both versions.

Operating point and mismatch
----------------------------

With every ring node at vss at tt, the phase path draws 61 nA with dco_en low, as before, and
1.42 mA with dco_en high and ph_en low, against 121 µA before.

``signoff sim signoff/ishlock.toml mismatch --corner tt`` on two workers (18.1 CPU-minutes), run
before the flops' reset moved to dco_en, read phase_spacing 10.17 ps against the specification's
2.5 ps, with spacing sigmas of 2.39 to 3.18 ps and the largest mean 0.89 ps. The previous figure was 11.0 ps. The two devices removed
shift the random draws of the devices after them, so the 40 seeds are new samples, and the row
remains a recorded miss. The mismatch deck holds ph_en and dco_en high, so neither reset acts
there, and no device was added or removed since, so the figure stands for the present path.

Not run
-------

The loop, blocks and standby benches were not run with this change. Relock, the model and the
logic bench's plant still carry the held ring's step, which is now gone from the circuit.

Phases left high in standby
---------------------------

The sequencer lowered ph_en and dco_en on the same REF edge at standby entry. The ring then
stopped while the latches were still passing the phases, and PH5 to PH7 stayed high at tt. The
sequencer now lowers ph_en one REF period ahead of dco_en, so every latch closes on a running ring
and each phase rests low. The logic bench's standby check reads ph_en low with dco_en still high
one cycle after the synchronised request.
