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

The 2-fin inverter now drives 408 fins of switch gate, and that load sets a slow enable edge. At
ff_cold the switch gates fall in about 200 ps (10 to 90 %), and the tails rise in 70 to 115 ps.
No resistor was needed to slow the edge further.

Runs
----

``python3 -m benches.phases gate --corner CORNER`` runs the DCO with its phase path, 32 lane
inputs and one lane input on divclk (deck ``benches/phase_gate.sp``) at the band nearest 4 GHz of
the wake-up bench and FINE 256, twice. In the first run ph_en stays low. In the second, ph_en
rises at 1.0 ns, falls again at 3.65 ns with the ring running, and dco_en falls at 4.15 ns. Both
runs start from the held ring's operating point (with uic at ff_cold, where that point does not
converge), with trap, chgtol 1e-16 and a 5 ps step cap, as the tuning bench uses. The
frequency is fitted to the r0p − r0n crossings from 2.0 to 3.6 ns in both runs, and the power is
the whole DCO's supply over the same window.

=======  ====  ===========  ============  ===========  ==========  ===========  ==========
Corner   Band  Held (GHz)   Running       Shift (%)    Held (mW)   Running      First pulse
                            (GHz)                                  (mW)         (least)
=======  ====  ===========  ============  ===========  ==========  ===========  ==========
tt       11    3.9786       3.9784        +0.005       2.101       2.232        0.950
ss_hot   5     3.9254       3.9257        −0.007       1.572       1.698        0.935
ff_cold  20    4.0449       4.0457        −0.020       2.844       2.981        0.993
=======  ====  ===========  ============  ===========  ==========  ===========  ==========

The same deck with the previous phase path read 4.0388 against 3.9778 GHz at tt (+1.53 %) and
3.9863 against 3.9253 GHz at ss_hot (+1.55 %). Its held run at ff_cold stopped at 0.5 ns on
"timestep too small" at bias_en and was not repeated.

The first pulse column is the narrowest first PH pulse after the release against a steady pulse,
over all eight phases. For PH0 it is 1.000 at tt, 0.980 at ss_hot and 1.000 at ff_cold. The
highest PH level with ph_en low is 20 mV at tt and 26 mV at ff_cold, apart from the first 0.5 ns
of the uic start at ff_cold (96 mV). The bench took 2.1, 1.5 and 2.9 CPU-minutes at tt, ss_hot
and ff_cold, one run at a time.

Power
-----

With the phases running the circuit is the one it was, and the DCO draws 2.232 mW at tt in both
versions. With ph_en low it now draws 2.101 mW against 0.793 mW before, so band search and the
other runs with the phases held cost about 1.3 mW more at tt. The buffers' first inverter, second
inverter and latch clocks keep switching, and only the gate and the lane inputs stop.

Stop and standby
----------------

With ph_en falling while the ring runs, as it does when the sequencer restarts a search or an
acquisition, every phase ends with a whole pulse (the last at least 0.994 of a steady one at all
three corners) and stays low, also after dco_en falls half a nanosecond later. The previous path
left PH0, PH1 and PH7 high in the same run at tt, because its tails switched off at once, the
first inverter's input then sat at vss, and each latch kept the enable it last held.

The sequencer drops ph_en and dco_en on the same REF edge when it enters standby. A run of that
order (both falling at 3.65 ns) left four of the eight phases high at every corner (PH0 and PH5
to PH7 at tt, PH4 to PH7 at ss_hot, PH3 to PH6 at ff_cold). A phase whose pulse began in the
ring's last cycle stays high, because its latch opens only while the phase is low and the ring
stops first. The pulses are whole and no runt leaves, and the next wake ends them with a clean
falling edge at the buffer's first low phase, but PH does not rest low in standby. Dropping ph_en
one REF period before dco_en on standby entry gives the clean stop shown above.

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

Operating point and mismatch
----------------------------

With every ring node at vss at tt, the phase path draws 61 nA with dco_en low, as before, and
1.42 mA with dco_en high and ph_en low, against 121 µA before.

``signoff sim signoff/ishlock.toml mismatch --corner tt`` on two workers (18.1 CPU-minutes) read
phase_spacing 10.17 ps against the specification's 2.5 ps, with spacing sigmas of 2.39 to
3.18 ps and the largest mean 0.89 ps. The previous figure was 11.0 ps. The two devices removed
shift the random draws of the devices after them, so the 40 seeds are new samples, and the row
remains a recorded miss.

Not run
-------

The loop, blocks and standby benches were not run with this change. The wake-up bench was run
only at ff_cold, in the variant above. Relock, the model and the logic bench's plant still carry
the held ring's step, which is now gone from the circuit.
