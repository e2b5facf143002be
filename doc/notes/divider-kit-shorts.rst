Kit buffer stalls the transient
===============================

With ``BUFx2_ASAP7_75t_R`` in a deck the transient made no progress: one buffer with a constant input
did not finish 0.1 ns in five minutes, and the first full divider deck ran at about 200 ms a step.
The kit's extracted netlist contains 251 resistors of 10 µΩ in 112 cells, two of them in the buffer
(``r43 6 14 1e-05``) and three in each of the flip-flops ``DFFHQNx1`` and ``DFFASRHQNx1``. ngspice's
default Sparse solver cannot factor them well in transient, and ``INVx1`` and ``INVx2``, which have
none, run normally. ``kit_netlist`` in ``benches/common.py`` now writes these resistors as 1 mΩ,
thirty times below the smallest other resistor in the kit netlist (31 mΩ), and the same buffer then
runs 0.1 ns in 0.04 s.

Netlists that signoff writes itself carry the 10 µΩ values too, and ``signoff_cells`` makes the same
change in its copy of them. The divider decks also set ``.option klu``, which tolerates the original
values. On the tt count deck at 4.25 GHz with N = 16, KLU with the unchanged kit netlist gave the same
6,896 time points and the same latency to 1 fs as Sparse with the 1 mΩ values, in 58 s.
